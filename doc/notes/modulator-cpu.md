# CPU time of the modulator run

The budget for the 288-clock transistor run was up to 20 minutes a corner. The 32-clock pilot
at tt (make pilot) took 28 minutes of wall time for the modulator deck on a shared machine, about
20 minutes of it on its own thread, plus 5 minutes for the controller's power run. The full
288-clock run would take about 3 hours a corner on one thread. That run has not been made.

## Cause

The deck holds 634 PSP transistors (160 of them in the kit-cell switch drivers), and device
evaluation takes about 85% of ngspice's time. The analog clock that feeds the controller through its bridge puts a breakpoint every
2.5 ns, and about 15 time points follow each one, which is more than half of all time points
when the circuit is quiet. Each phase edge adds 25 to 55 points. Tolerances (reltol 1e-4
against 1e-3, trtol, a larger maximum step) changed the count by less than 15%, and KLU did not
change the time.

A clock made in the event domain (d_osc) removed the breakpoints but made the Icarus shim report
time reversals whenever ngspice rejected a step, so it was not taken.

## What was done

The sign-off configuration lets the modulator bench run for 15 minutes and then stop, so CI
stays within its time and the modulator rows stand in signoff/pending. make typical and make
corners run the same bench under benches/typical.toml, whose time-out is forty times longer.
Cutting the run to fit would need the clock breakpoints gone from the deck, or fewer devices in
the switch drivers, and both are open.
