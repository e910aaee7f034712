=====================================
awahold design notes
=====================================

Each failure met while the macro was designed is kept here with its cause and
its fix, in the order it was met.

1. Macro supply lost on the bench's instance line
=================================================

The first whole-macro retention run at tt showed every node inside the macro
near 0 V and no current in the VDD source. ngspice's expanded netlist named the
macro's supply net ``{vdd}`` instead of ``vdd``. On an instance line as long as
the macro's (156 nodes), ngspice replaces a node whose name equals a parameter
(here the corner parameters vdd and vret) by that parameter, which leaves a new
unconnected net. A 150-node subcircuit with one resistor across its supply
reproduces it, while a short instance line does not.

The benches name the macro's supply nets ``vdd_pin`` and ``vret_pin``, and no
net in a deck is named after a parameter.

2. A garbled waveform table was read as numbers
===============================================

The unit test that feeds the bench measurements a table holding ``nan`` passed
the table through, because Tcl's ``string is double`` accepts NaN. The table
reader now takes only decimal numbers, and the test fails on such a table as
intended.
