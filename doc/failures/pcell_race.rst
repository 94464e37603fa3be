Layout builds of two faults at once
===================================

1. Failure
----------

In the CI run of commit e3ddfd1 on a clean clone, the fault
shunt_two_devices ended in an error, not a catch: its build (`make layout
extracted` on signoff's patched copy) stopped in layout/shunt_pair.py while
the kit's PCell library loaded, with FileNotFoundError on
/tmp/SVaricap_code_pre.py. The run of commit bd87af6, with the same layout
scripts, had built and caught it.

2. Cause
--------

The kit's PCell library writes preprocessed copies of its device code to
fixed paths under /tmp when it loads, and deletes them. signoff builds the
whole-IP configuration's two layout faults (shunt_two_devices and
replica_tap_on_force_path) in parallel copies, so two KLayout runs loaded
the library at once and one deleted the other's file.

3. Fix
------

Every layout script that loads the PCell library runs under
`flock /tmp/sg13g2_pycell.lock` in the Makefile, so the loads follow one
another across copies of the project. .ci/run installs util-linux where
flock is missing.
