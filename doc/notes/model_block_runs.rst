=================================================
Note: the model's block simulations ran too long
=================================================

1. Failure
==========

The first version of the model's block simulations ran every cell state as a
separate operating point after a ``reset``, with the 32 trim DACs, 31 trim
decoders and 32 drivers in one deck. Its first operating point had not ended
after 11 minutes. A second version, with fixed mid-code sinks on the trim
nodes and DC sweeps over selector sources, ran in 2.8 minutes outside
signoff, but took 9 to 12 minutes a run under ``signoff sim`` with mismatch,
and its DC threshold sweeps (201 and then 51 points) set the run time.

2. Cause
========

Three causes were found, each by a run of the array deck alone.

- A deck's set-up time grows faster than its transistor count when ngspice
  checks every instance's model card: 8 trim DACs took 7 s, 16 took 16 s and
  32 took 77 s. The sign-off's own start-up file sets ``ng_nomodcheck``, and a
  command bench's ngspice runs inherit it through SPICE_USERINIT_DIR.
- The same file sets ``ngbehavior=hsa``. Under it every DC sweep point of the
  array deck falls back to gmin stepping, even for a 20 nA step of the probe
  (21 of 21 points, against 2 of 21 without it), so a point costs a full
  operating point, about 2.5 s. A 1 Tohm shunt on every node, which removes
  the gmin stepping without the mode, does not help under it, and more
  Newton iterations (itl2 = 500) do not either.
- ngspice runs no noise analysis with KLU.

Running the block decks without ``ngbehavior=hsa`` is not an option: the same
deck read i(vmp) = 335.00 uA under it and 339.72 uA without it, so the kit's
models evaluate differently, and the block figures would no longer match the
transistor benches, which signoff runs under it.

Two more faults showed in the figures of the first full set of runs. With
the trim DACs in four decks of eight, each deck drew the same mismatch for its
DACs, so units 0, 8, 16 and 24 had identical trim DACs. And at ff_1v98_85c,
sample 1, the point of code 144 found the bias block in another state in
every DAC of one deck, which read as an element of the wrong sign and left
cells 1 % off after calibration.

3. Fix
======

Every block deck runs under the sign-off's start-up file. All 31 unit trim
DACs sit in one deck, with VBP from the array deck's operating point and
their steering lines driven from the code, and the deck fails if a DAC's
mirror gate moves by more than 20 uV between codes. The array deck sinks a
fixed mid-code current at the unit trim nodes and gives each unit its own
DAC's currents back from the trim deck, and it fails if VBP moves within a
sweep. Only units 0 to 3 are parked in a sweep of their own. The others take
the mean ratio of parked to output current of those four, which spread by
0.008 % in a tt sample that measured all 31. The comparator's AC and noise run
in a deck of their own with the sparse solver. The threshold of the
comparator is found by a five-point sweep centred where the probe balances
the two parked currents, then an eleven-point sweep of 20 nA steps around its
crossing. The coarse crossing alone missed the true one by more than 20 nA in
two samples. The switching transient steps eight cells once each way. The
run times are recorded in the transient-cost note.

4. Second failure: six minutes a characterisation
=================================================

With the fix of section 3 a characterisation still took 5.8 to 6.4 minutes
(``signoff sim`` of the model bench at tt_1v80_27c, three samples, at
revision 5aba01e): array deck 209 to 237 s, trim deck 73 to 87 s, switching
36 to 41 s, comparator 17 to 24 s. Every planted-fault run and every whole
run pays it again, and the CI run of revision d7285d6 took 128 minutes.

Cause. ngspice's HSPICE mode (``ngbehavior=hsa``) solves every point of a DC
sweep as a new operating point, from the devices' initial junction voltages.
The array deck's copy of tt_1v80_27c sample 1, cut to an operating point, a
41-point probe sweep and the 32-point output sweep and run alone under the
sign-off's start-up file, took 25,086 Newton iterations (about 340 a point)
and 155 s of analysis.

Fix, in two parts.

- The array deck first runs its circuit to an operating point and prints
  every node voltage; the deck proper then carries them as one ``.nodeset``
  card, so that each point's Newton iteration starts there. The array's own
  nodes are left out, and so are nodes driven by a source, which have no
  diagonal element under KLU. With every node set, the same cut deck took
  756 iterations and 36 s, and its 73 currents agreed with the deck without
  nodesets to 2e-7 of the largest. Without the array's own nodes, which add
  a cost to every iteration, it took 930 iterations and 27 s. Points with a
  unit parked on the comparator still fall back to gmin stepping, about
  2.5 s a point.
- The trim deck takes no nodesets. Its sweep moves most of its 960 nodes,
  and nodesets cost time at every iteration in which they act: with all of
  them the deck took 95 iterations and 131 s of analysis, with none 8,581
  iterations and 85 s, and with the 93 nodes that stay put 8,403 iterations
  and 205 s (tt_1v80_27c sample 1, three runs side by side).
- The trim deck sets three fixed gmin steps (``.option gminsteps=3``) in
  place of ngspice's dynamic stepping. Its copy of ff_1v98_85c sample 1 then
  took 507 iterations and 5.5 s of analysis against 13,991 and 119 s, and
  its sinks lay within 2.9 pA of the same deck solved to reltol = 1e-6 and
  abstol = 1e-15, where the dynamic stepping was 66 pA off at one code (bit
  1 of unit 30). The array deck keeps the dynamic stepping. With the fixed
  steps and no nodesets it found the driver copy in its other state at some
  points of the output sweep (1.27 mA on IOUTP); with nodesets it was right,
  but at points with a unit parked the fixed steps failed in three of nine
  samples, and ngspice fell back to source stepping and then to a transient
  start that had not ended after seven minutes (``signoff sim`` of the model
  bench at every corner, three samples each; those runs were stopped). Both
  decks now refuse a point in another state: every unit current of the
  output and park sweeps must lie within 10 % of their median, and every
  trim DAC's mirror gate, not only the first and last, must hold within
  20 uV.
- Two faults of the first threshold search were found in its first run.
  A two-point sweep from low to high in one step of their difference gave
  one point in some samples, so the sweeps now stop half a step past their
  second point. And vectors made with ``let`` stay in the plot of the sweep
  before, so the ends of the second sweep are kept in control variables.
- The comparator's threshold is read from three short sweeps in place of
  5 + 11 points: the five coarse points, two points 20 nA either side of the
  coarse crossing, and two points 10 nA either side of the line through
  those. The preamp output of sample 1 rises by 4.67 mV for every 20 nA over
  +-100 nA of the crossing, to three digits, so the last pair holds the
  crossing; where it does not, the reading fails. The threshold of sample 1
  moved by 1.3e-7 % of the reference current (offset0_pct -0.1137439 against
  -0.1137438).

With nodesets alone, the array deck took 90 to 122 s and a characterisation
4.8 to 4.9 minutes at a load of about ten runs on the eight cores
(``signoff sim`` of the model bench at tt_1v80_27c, three samples, with
nodesets in the trim deck too), and every figure of the bench stayed where
it was: sfdr_dbc 86.066 to 86.203 dBc and trim_error_all_pct 0.062086 to
0.071047 % against 0.062091 to 0.071041 %. The figures and times with the
fixed gmin steps, at every corner, are in section 5.

5. Figures and run times with the fix
=====================================

``signoff sim`` of the model bench at every corner, three samples each, nine
runs at once on the eight cores, on the code of revision 5c12418 before its
commit (run folders m4); the CI run of a clean clone of that revision gave
the same figures:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - sfdr_dbc
     - trim_error_all_pct
     - block_minutes
     - Same figures before the fix
   * - tt_1v80_27c
     - 86.066 to 86.203
     - 0.062081 to 0.071048
     - 3.58 to 3.97
     - 86.066 to 86.203; 0.062091 to 0.071041
   * - ss_1v62_m40c
     - 86.053 to 86.188
     - 0.058578 to 0.10842
     - 3.49 to 4.23
     - 86.053 to 86.188; 0.058496 to 0.10856
   * - ff_1v98_85c
     - 86.064 to 86.237
     - 0.063133 to 0.090832
     - 3.45 to 4.07
     - 86.064 to 86.237; 0.062941 to 0.091031

The figures before the fix are those of the same benches at revision
5aba01e (tt) and with the nodesets alone (ss and ff). cal_clocks stayed
624.047 in every run. trim_error_all_pct moves by up to 0.0002 % of the
reference current, which is the trim deck's 66 pA. A run's decks took, at
that load: array 92 to 163 s, switching 57 to 59 s, comparator 23 to 28 s,
trim 16 to 22 s and the array's starting point 5 to 7 s.
