CPU time of the CI run
======================

1. Failure
----------

The whole CI run took 161 minutes of CPU on 8 cores, against 90 minutes,
which a machine with two cores must hold within CI's 120 minute limit. The
function bench at tt alone (`signoff sim signoff/dicke_switch.toml function
--corner tt --samples 0`, schematic) took 8 min 25 s. Split into its runs, the
calibration took about 1.6 min, the static replica sweep of 63 operating
points 2 min 51 s and the two 3 ns bursts 4 min 12 s.

2. Cause
--------

The bursts ran three times longer than the network needs to settle. The
table below gives the isolation and through loss at 140 GHz of that run's
state a, evaluated over other windows of the same waveforms.

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - Isolation (dB)
     - Through loss (dB)
   * - 0.3 to 0.9
     - 21.040
     - 1.844
   * - 0.5 to 1.0
     - 21.027
     - 1.842
   * - 0.6 to 1.2
     - 21.028
     - 1.845
   * - 1.5 to 3.0
     - 21.025
     - 1.844

The static sweep visited all 63 codes, while the calibration_code row only
needs the codes near the held one, because the replica margin rises with
code. The calibration transient of the whole IP spent its time in Newton
iterations at about 4 ms each (31138 iterations and 1524 rejected time points
at tt, `rusage all` on a copy of the bench's deck). Its currents are
microamperes and more and its decisions millivolts, far above the default
abstol of 1 pA and vntol of 1 uV.

3. Fix
------

The burst is 1.0 ns with the window from 0.5 to 1.0 ns (70 periods), which
reads 0.002 dB from the 3 ns figure above. The static sweep covers the held
code plus and minus six codes and grows down or up only where the window does
not settle the lowest passing code (dicke/calibration.py). The calibration
runs of the cal bench and of the command benches set abstol 1e-10, vntol
1e-5 and chgtol 1e-13. On the same deck at tt
this cut the transient from 121 s to 67 s (15649 iterations, 271 rejected
points) with the same code, and at ss_cold with vref at 130 mV from 4 min 49 s
to 2 min 20 s, with code 5, no decision error and 7.9015 mW in both, and the
verify difference 129.11 mV against 129.16 mV. A maximum step of 10 ns in
place of 2 ns saved only 10%, and the KLU solver 13%, so neither was taken.

4. State bench
--------------

The first whole CI run with these tolerances took 88.8 minutes of CPU, but
its state bench stopped at ss_hot with 'timestep too small' in the drawn
shunt at the state change (6.801 us), with chgtol at 1e-13. The second run,
with the state bench on the default tolerances, took 89.6 minutes and read
an on error of 2.41% at ff_hot, from a spike of the newly on base current at
one clock edge (7.501 us) long after the state change. Copies of that ff_hot
deck gave the figures below.

.. list-table::
   :header-rows: 1

   * - Tolerances, maximum step
     - On error (%)
     - Largest deviation at
   * - default, 2 ns
     - 2.41
     - 7.501 us, a clock edge
   * - default, 1 ns
     - 1.16
     - 7.901 us, a clock edge
   * - abstol 1e-10, vntol 1e-5, 2 ns
     - 0.17
     - 7.851 us

The spike moves and changes size with the step alone, as the base-current
loss of the recorded VBIC case does (see the note on the saturated shunt in
transient analysis): at every clock edge the steps collapse, and the on
shunt, saturated, loses base current in proportion to the inverse step. The
state bench therefore runs with abstol 1e-10 and vntol 1e-5 and without the
chgtol of the calibration runs. At ss_hot this copy ran in 1 min 51 s with
an on error of 0.36%. The function bench's stand-in .sp was cut to the one
frequency that it reads at the same time.

5. Solver pivots at ss_cold
---------------------------

A whole CI run of commit fb5f39d on a clean clone, with the same benches as
the 88.1 minute run, took 96.8 minutes of CPU (5770 s user, 36 s system,
17.4 minutes on 8 cores). Its runs at ss_cold took two to three times the
time of tt: cal 137 s against 57 s, state 350 s against 139 s, function
437 s against 200 s.

`rusage all` on copies of the cal bench's decks at tt and ss_cold gave
nearly the same iterations (16426 and 15217) and load time (51 s and 53 s),
but a factor time of 9 s at tt against 88 s at ss_cold, where the matrix
filled 19076 entries against 3493 at tt.

First attempt, KLU. Copies of the run folders with `.option klu` ran the cal
deck at ss_cold in 47 s and the state deck at ss_cold in 124 s with the same
figures, so the whole-IP configuration selected KLU (commit 6ec06ff, not
kept). Its whole CI run failed: with KLU the operating point stopped with
'timestep too small' in 17 runs: the cal bench at three tt samples, the
function bench at two corners and seven tt samples, the drift bench, the
replica bench at three tt samples and the DAC linearity bench at one. KLU
was dropped.

Second attempt, the pivot threshold. The default solver fixes its pivot
order from the values of the first matrix and refuses any pivot under pivtol
(1e-13). The first 0.3 us of the cal deck at ss_cold filled 19076 entries
with the default pivtol and 2530 with pivtol 1e-16 or 1e-20, in the same 907
iterations; pivrel at 1e-6, 1e-4 or 1e-2 left the fill-in at 19314 to 23410.
The whole-IP configuration sets pivtol 1e-16 (`options` of [spice] in
signoff/dicke_switch.toml). Copies of the run folders of the 96.8 minute run
with that option, ten decks run together on 8 cores, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU in that CI run, default (wall, s)
     - CPU, pivtol 1e-16 (s)
     - Figures against that CI run
   * - cal at ss_cold
     - 137
     - 88.5
     - the same to 6 digits
   * - cal at tt sample 2
     - 58
     - 93.4
     - the same to 6 digits
   * - state at ss_cold
     - 350
     - 183.7
     - the same to 6 digits
   * - state at tt
     - 139
     - 188.0
     - the same as printed
   * - function static run at ss_cold (replica sweep, two bursts)
     - about 290
     - 169.6
     - burst isolation 21.6037 dB and margins the same
   * - function static run at tt sample 1
     - about 240
     - 172.0
     - burst isolation 22.7948 dB and margins the same
   * - drift, sparam at ss_cold, DAC linearity, replica (sample 3)
     - 
     - 12.3, 9.2, 3.7, 22.4
     - S-parameters within 1e-11, the replica's figures to 8 digits

Ten decks on 8 cores ran slower than the same decks in CI (the cal deck
at tt sample 2 among them, 93.4 s against 58 s), so these CPU figures show
the ss_cold decks' gain only. Run two at a time, the state
deck at tt took 180.2 s with the default pivtol and 171.3 s with 1e-16
(fill-in 3493 and 2644), and the function static run at tt 176.8 s and
183.2 s (fill-in 2428 and 4687): at tt the threshold changes little.

The function bench's static replica sweep was a window of the held code
plus and minus six codes, 13 operating points of about 3 s each, each from
gmin stepping (a DC sweep over the same codes took as long, and 400
iterations did not converge from the previous code). It is now a walk from
the held code, down while the code passes and up while it fails, which
gives the same lowest passing code from two to four operating points where
the calibration is right.

6. Burst window
---------------

The CI run of commit 807f40f on a clean clone, with pivtol 1e-16 and the
walk, took 83.9 minutes of CPU (4996 s user, 38 s system, 14.0 minutes on
8 cores), and the function bench's two bursts were still about 22 minutes of
it. The table below gives the burst isolation of every run of that CI run
over three windows of the same 1.0 ns waveforms.

.. list-table::
   :header-rows: 1

   * - Run
     - 0.5 to 1.0 ns (dB)
     - 0.4 to 0.8 ns (dB)
     - 0.3 to 0.7 ns (dB)
   * - tt
     - 21.106
     - 21.109
     - 21.113
   * - ss_cold
     - 21.604
     - 21.608
     - 21.616
   * - ss_hot
     - 21.355
     - 21.357
     - 21.353
   * - ff_hot
     - 20.865
     - 20.872
     - 20.885
   * - tt samples 1 to 8, least
     - 20.584
     - 20.587
     - 20.592
   * - tt samples 1 to 8, largest change from 0.5 to 1.0 ns
     -
     - 0.005
     - 0.015

The burst is 0.8 ns and its window 0.4 to 0.8 ns (56 periods), which reads
0.002 to 0.007 dB above the 0.5 to 1.0 ns window.

The CI run of commit 0c88f8d on a clean clone, with this burst, took 76.0
minutes of CPU (4523 s user, 36 s system, 13.0 minutes on 8 cores). Two
runs of the same commit on this machine have differed by up to 10% in CPU
time (88.1 and 96.8 minutes for 2ab23c4 and fb5f39d, whose benches were the
same), so the margin to 90 minutes is about that much.

7. Model and flow benches
-------------------------

The CI run of commit cc51fb0 on a clean clone added the model bench (four
runs of a few seconds), the flow bench (the OpenROAD flow on two cores, its
two DRC runs and the gate-level testbench, about 2.1 minutes of CPU when run
alone) and the two faults of the whole-IP configuration (12 s). It took 88.0
minutes of CPU (5216 s user, 61 s system, 15.2 minutes on 8 cores), against
76.0 minutes for the run of 0c88f8d, whose analog benches were the same. The
additions account for about 3 minutes of the difference, and the rest lies
within the run-to-run spread noted above, so the margin to 90 minutes is
now smaller than that spread. In that run the function bench's twelve runs
took about 170 s each (calibration 52 to 69 s, the two bursts 35 to 186 s),
and the cal bench's fourteen about 70 s each, which together are more than
half of the total.

8. Shorter burst and the replica block's deck
---------------------------------------------

The CI run of commit d4e0e79 on a clean clone, with the same benches as
the run of cc51fb0, took 90.7 minutes of CPU (5380 s user, 60 s system,
15.6 minutes on 8 cores), over the 90-minute bound. The run folders gave
the function bench's twelve runs 39.2 minutes (the static deck with its
walk and both bursts 89 to 236 s a run), the cal bench 15.9, the state
bench 9.8, and the replica block's own configuration 5.8 minutes for four
operating points that its row needs from one deck that also runs the
search, the tracking point and the clamp (about 87 s a corner on Magic's
finger-level extraction).

Two changes followed. The replica configuration runs
benches/blocks/replica_force.sp, which shares the replica fixture
(benches/lib/replica_fixture.spice) with benches/blocks/replica.sp and runs
only the first operating point. Its four corners took 55 s of CPU in all
with `signoff sim signoff/replica.toml replica`, and gave the same forced
current (28.469 to 29.983 mA). The burst is 0.6 ns with its window from
0.35 to 0.6 ns (35 periods). The table below gives the burst isolation of
every run of the CI run of d4e0e79 over both windows of the same 0.8 ns
waveforms.

.. list-table::
   :header-rows: 1

   * - Run
     - 0.4 to 0.8 ns (dB)
     - 0.35 to 0.6 ns (dB)
   * - tt
     - 21.109
     - 21.111
   * - ss_cold
     - 21.608
     - 21.614
   * - ss_hot
     - 21.357
     - 21.354
   * - ff_hot
     - 20.872
     - 20.882
   * - tt samples 1 to 8, least
     - 20.587
     - 20.589
   * - tt samples 1 to 8, largest change
     -
     - 0.008

The shorter window reads -0.002 to +0.010 dB from the longer one.

The CI run of commit 4ab606d on a clean clone, with both changes, took 77.8
minutes of CPU (4616 s user, 54 s system, 13.0 minutes on 8 cores). Its
function rows read 20.88 dB at ff_hot (20.87 before), 21.35 dB at ss_hot
(21.36) and 20.59 to 22.81 dB over the tt samples (20.59 to 22.80).

9. Calibrations at the ends of the temperature range
----------------------------------------------------

The held_code bench adds two calibrations with a static walk (tt at -20 and
85 C), about 80 s of CPU each when run alone, and the comparator bench's
overdrive sweep and .noise take about 10 s a run in place of 1.7 s. Two cuts
pay for them without changing what a row measures. The static walk starts
three codes under the held code, where the guard puts the lowest passing
code, in place of at the held code; every step is an operating point of
about 4 s, and at tt at 85 C the walk fell from seven steps to four. The
command benches stop their calibration transient at 6.3 us, 150 ns after
cal_done, in place of 6.6 us. The CI run of commit 22c20f1 on a clean clone
took 79.9 minutes of CPU (4738 s user, 55 s system, 12.2 minutes on 8
cores), and the run of bd87af6, with the same benches, 71.5 minutes; the
spread between runs of one commit noted above covers the difference.
