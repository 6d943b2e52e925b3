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
