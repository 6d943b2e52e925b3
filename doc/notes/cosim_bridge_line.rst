==========================================
Note: d_cosim bridge line crashed ngspice
==========================================

1. Failure
==========

The first whole-DAC transient stopped at once with a segmentation fault.
The same happened to a deck holding nothing but ``cal_fsm_n31`` with a clock.
Images built for 4, 8, 16 and 20 units ran, while 22 and 24 units stopped with
``realloc: can't allocate -2147483648 bytes``.

2. Cause
========

``rtl/cosim_netlist.py`` wrote every output of the FSM through one
``dac_bridge`` instance. For 31 units that line holds 284 digital and 284 analog
node names, about 3,700 characters, and ngspice fails on a line of that length
while it expands the subcircuit. The ``d_cosim`` line itself (1,350 characters)
was not the problem.

3. Fix
======

The generator now writes the output bridges eight bits an instance. The 31-unit
netlist then runs at the top level and two subcircuit levels down, as in
``caldac_core``.

4. Related limits
=================

The table below lists two more limits of ngspice's Icarus shim that were met on
the way.

=========================================  ===============================================
Limit                                      Handling
=========================================  ===============================================
An output port wider than 32 bits hangs    Outputs are split into ports of 32 bits or less
A second Icarus instance sees no ports     One ``d_cosim`` instance carries the whole FSM
=========================================  ===============================================
