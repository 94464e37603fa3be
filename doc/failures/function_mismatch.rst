Function row under mismatch at tt
=================================

1. Failure
----------

In the whole CI run with the 3.4 ohm threshold (schematic), the function bench met its
row at every corner (20.81 to 21.47 dB) but missed it in two of the eight
fixed-seed mismatch samples at tt. The table below gives each sample's held
code, the lowest code that passes in the same sample's static replica
sweep, and the burst isolation.

.. list-table::
   :header-rows: 1

   * - Sample
     - Held code
     - Lowest passing code
     - Isolation (dB)
   * - 1
     - 27
     - 27
     - 21.55
   * - 2
     - 19
     - 19
     - 21.01
   * - 3
     - 13
     - 12
     - 19.82
   * - 4
     - 14
     - 15
     - 20.21
   * - 5
     - 8
     - 7
     - 18.37
   * - 6
     - 21
     - 20
     - 21.16
   * - 7
     - 63
     - 63
     - 22.96
   * - 8
     - 16
     - 14
     - 20.13

2. Cause
--------

The held code follows the static replica sweep within two codes in every
sample, so the comparator and the search are not the cause. The spread lies
in the replica's own difference voltage, which mismatch moves by several
millivolts, while one code moves it by only about 0.3 mV near the decision,
because the shunt's on-resistance is flat there. The two failing samples
hold codes 8 and 13, where the transient analysis of the function bench
reads the on shunt high (see the note on the saturated shunt's
on-resistance in transient analysis). Which mismatch term dominates the
replica's spread has not been simulated yet.

3. Status
---------

This was the first recorded attempt. The mismatch run of the replica then
showed that the kit gives every npn13G2 instance a 10% area sigma whatever
its Nx, so the single Nx 2 replica carried the full 10%. The replica is now
six Nx 1 devices a side (see the note on the replica's spread), and in the
whole CI run of that change the eight tt samples gave 20.59 to 22.80 dB, so
the row is met.
