# Review table

The project's own table of the design review's findings (R1 to R15, held on the plan) and of the
second review's cases (S1 to S4, issue 4): for each, the test or run that shows it, and its status.
"Run" names the command and corner; figures are from the schematic unless said otherwise. A finding
is *shown* only where the named run was made and read; *open* where it was not, or failed.

RESULTS-PLACEHOLDER
