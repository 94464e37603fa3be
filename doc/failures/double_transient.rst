Transient run twice in batch mode
=================================

1. Failure
----------

The first whole-IP decks placed a .tran line in the netlist and a run
command in the .control section. In batch mode ngspice then simulated the
transient twice, and the calibration took twice its time.

2. Cause
--------

In batch mode ngspice runs the analyses of the netlist on its own, and run
in the control section starts them again.

3. Fix
------

Every deck of the project places its analyses in the .control section only
(tran, sp and op as commands) and measures there with meas.
