<!-- ------------------------------------------------------------------------
     strongarm-bench.md    ngspice traps met in the comparator bench
------------------------------------------------------------------------- -->
# Comparator bench traps

## Comparisons in the control language

In an ngspice control block, "let ok = a > b" is not a comparison. The ">" redirects the
output of "let ok = a" into a file named after the right-hand side, so the pass count of the
first bench stayed at zero while decisions were wrong. The bench uses gt, lt and eq in every
let and if.

## Relative includes

The bench is run with the corner header as a second file on the command line, so that its
own first line stays the title. ngspice then resolves a relative .include from the folder of
the last file (the header), not from the bench. The bench therefore names the circuit by its
absolute path.
