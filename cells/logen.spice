* logen — quadrature 25 % LO generator: 2.8 GHz clock -> 1.4 GHz, four 25 % phases, mixer drivers
* ports: clkp clkn en lo0 lo1 lo2 lo3 vdd vss
*   clkp, clkn  2.8 GHz differential clock, 0/vdd swings (bench clock)
*   en          digital 0/vdd; en = 0 holds lo0..lo3 low, stops the clocks and resets the divider
*   lo0..lo3    1.4 GHz phases, each a quarter period after the one before, 0/vdd swings,
*               each driving one MIM coupling capacitor of the mixer in series with two switch gates
*               (about 0.16 pF effective with the wire)
* assumes: clkp/clkn complementary with equal edges (I/Q skew follows their symmetry).
* How: two pseudo-static differential latches in a ring (A on clkp, B on clkn) divide by 2 into
* quadrature (A changes while clkp is high, B while clkn is high). Each phase is a NAND2 of one
* (shortened) clock with the latch output that is steady while that clock is high, so the phase edges
* come from the 2.8 GHz clock: lo0 = clkp.Bb, lo1 = clkn.A, lo2 = clkp.B, lo3 = clkn.Ab.
* The phase clocks are shortened by a two-gate delay: phases are about 152 ps wide at half swing at
* typ (117 slow_hot, 157 fast_cold), not 178.6 ps, so that the switches' conduction windows (which are
* wider than the half-swing width at low input levels) stay apart (second review).

* ---- pseudo-static differential latch: transparent while ck is high ----
* d/db pull the internal nodes mb/m low through the clock devices; a cross-coupled inverter pair
* holds and restores; inverters buffer the outputs (q = d while ck is high). One clock device per side:
* a shared tail would join m and mb whenever d and db are both high.
.subckt logen_latch ck d db rst q qb vdd vss
xmd  mb d t1 vss sg13_lv_nmos w=6u l=0.13u ng=3       ; data pull-down, 2x the keeper PMOS: wins the fight
xmc1 t1 ck vss vss sg13_lv_nmos w=6u l=0.13u ng=3     ; clock
xmdb m db t2 vss sg13_lv_nmos w=6u l=0.13u ng=3       ; matched to xmd
xmc2 t2 ck vss vss sg13_lv_nmos w=6u l=0.13u ng=3     ; matched to xmc1
xkp1 m mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2      ; keeper/restorer: its rise is the latch's slow edge
xkn1 m mb vss vss sg13_lv_nmos w=1u l=0.13u           ; keeper pull-down (holds while ck is low)
xkp2 mb m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2      ; matched to xkp1
xkn2 mb m vss vss sg13_lv_nmos w=1u l=0.13u           ; matched to xkn1
xrst m rst vss vss sg13_lv_nmos w=6u l=0.13u ng=3     ; reset to q = 0 while en = 0: beats the 3 um keeper PMOS
* output buffers: the internal nodes see one gate pair each; the buffers drive the next latch and two NAND2s
xbqn q mb vss vss sg13_lv_nmos w=4u l=0.13u ng=2      ; q = d, ~30 fF load
xbqp q mb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xbbn qb m vss vss sg13_lv_nmos w=4u l=0.13u ng=2      ; matched to the q buffer
xbbp qb m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends logen_latch

* ---- one phase: NAND2(phase clock, sel) then three inverters to the mixer's coupling capacitor ----
* (en acts through the phase clock, which en = 0 holds low)
.subckt logen_phase ck sel lo vdd vss
xna1 x ck  n1 vss sg13_lv_nmos w=6u l=0.13u ng=3      ; clock input at the top of the stack: the edge that counts
xna2 n1 sel vss vss sg13_lv_nmos w=6u l=0.13u ng=3    ; divider output, steady while ck is high
xpa1 x ck  vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3     ; pull-up: the trailing edge of the phase
xpa2 x sel vdd vdd sg13_lv_pmos w=1u l=0.13u          ; only needs to hold
* inverters 1-3: balanced, fan-out 2.3-3 each, sharp edges into the driver
xi1n y x vss vss sg13_lv_nmos w=6u l=0.13u ng=3       ; fan-out about 3
xi1p y x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6      ; 2x for the hole mobility
xi2n z y vss vss sg13_lv_nmos w=12u l=0.13u ng=6      ; fan-out about 2.3 into the driver
xi2p z y vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
* driver: about 0.16 pF effective load (coupling capacitor in series with two switch gates, wiring)
xi3n lo z vss vss sg13_lv_nmos w=28u l=0.13u ng=14    ; falling edge into the coupling capacitor
xi3p lo z vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28    ; rising edge, 2x for the hole mobility
.ends logen_phase

.subckt logen clkp clkn en lo0 lo1 lo2 lo3 vdd vss
* clock buffers, gated by en. ckp/ckn (full width) clock the latches; ckps/ckns (shortened) clock the
* phase gates, identical for clkp and clkn (I/Q skew). en = 0 stops all clocks (both latches hold)
* and resets the divider to a = b = 0, so it starts from a known state (a DC operating point would
* otherwise leave the ring metastable).
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u         ; en inverter for the divider reset
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* latch clocks: NAND2(clk, en) and an inverter
xbp1a ckpb clkp n1p vss sg13_lv_nmos w=4u l=0.13u ng=2 ; NAND2(clkp, en), fan-out about 2
xbp1b n1p en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbp1c ckpb clkp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbp1d ckpb en vdd vdd sg13_lv_pmos w=1u l=0.13u       ; only holds ckpb high while en = 0
xbp2n ckp ckpb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; drives one latch's two clock devices (12 um): fan-out 1,
xbp2p ckp ckpb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; enough, as the phase edges come from ckps (power)
xbn1a cknb clkn n1n vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to the clkp buffer
xbn1b n1n en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbn1c cknb clkn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbn1d cknb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2n ckn cknb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbn2p ckn cknb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* phase clocks: NAND2(clk, clk delayed by a NAND2-inverter pair) and an inverter: high from the
* delayed rising edge to the undelayed falling edge, so the phases are shorter than T/4 by that delay
* (about 35 ps at typ). en enters through the delay pair: en = 0 holds the phase clocks low.
* No stacks of three: the width should not swing with the NMOS/PMOS ratio of the corner.
xdp1a cpd1 clkp n2p vss sg13_lv_nmos w=4u l=0.13u ng=2 ; delay NAND2(clkp, en)
xdp1b n2p en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdp1c cpd1 clkp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdp1d cpd1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdp2n cpd2 cpd1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; delay inverter (drives one NAND2 input)
xdp2p cpd2 cpd1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xsp1a ckpsb clkp m1p vss sg13_lv_nmos w=8u l=0.13u ng=4 ; NAND2: undelayed clock at the top
xsp1b m1p cpd2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; delayed clock: sets the rising edge
xsp1c ckpsb clkp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; undelayed clock: sets the falling edge
xsp1d ckpsb cpd2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsp2n ckps ckpsb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; drives two phase NAND2s (~20 um)
xsp2p ckps ckpsb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xdn1a cnd1 clkn n2n vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to the clkp side
xdn1b n2n en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdn1c cnd1 clkn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdn1d cnd1 en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn2n cnd2 cnd1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdn2p cnd2 cnd1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xsn1a cknsb clkn m1n vss sg13_lv_nmos w=8u l=0.13u ng=4
xsn1b m1n cnd2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xsn1c cknsb clkn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xsn1d cknsb cnd2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsn2n ckns cknsb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xsn2p ckns cknsb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* divide by 2: A transparent on clkp, B on clkn, one inversion around the ring
xla ckp bb b  enb a ab vdd vss logen_latch                 ; A.d = B.qb
xlb ckn a  ab enb b bb vdd vss logen_latch                 ; B.d = A.q
* the four phases, in order
xp0 ckps bb lo0 vdd vss logen_phase                      ; I+ to rfp
xp1 ckns a lo1 vdd vss logen_phase                      ; Q+ to rfp
xp2 ckps b lo2 vdd vss logen_phase                      ; I- to rfp
xp3 ckns ab lo3 vdd vss logen_phase                      ; Q- to rfp
.ends logen
