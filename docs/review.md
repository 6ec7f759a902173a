# kalmod — review table

The findings of the design review of the plan (R1–R10), the cases of the second review of the plan
(S1–S4), and the project's own later findings, each with the test or run that answers it and its
status. "Answered" means the named bench was run and printed the figure quoted; runs are named by the
command and the sign-off run (its date and verdict) that made them.

| id | finding | answered by | status |
|---|---|---|---|
