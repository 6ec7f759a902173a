# kalmod — design notes

One entry per design failure met on the way: the symptom (with the run that showed it), its cause and
its fix. Attempts at a row that stays unmet are recorded here too, with their runs and figures, as the
specification's owner needs three of them before a row may be declared out of reach.

