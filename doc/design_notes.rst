============
Design notes
============

Each entry records a failure met while the first cut was built, its cause and
its fix.

1. Calibration logic
====================

1.1 Port name ``cross`` does not compile
----------------------------------------

Icarus rejected the logic's port list at the crossing input. ``cross`` is a
reserved word of SystemVerilog (coverage crosses). The logic's port is named
``timer_cross``; the analog blocks keep the net name ``cross``.

1.2 Co-simulated logic never clocked
------------------------------------

In the first co-simulation test the logic's outputs stayed low. d_cosim maps
the first node of a vector port list to the vector's most significant bit, so
the clock had landed on a target bit. The benches list every vector from its
most significant bit.

1.3 No second analysis after the co-simulated transient
-------------------------------------------------------

An AC analysis run after the calibration transient in the same ngspice run
made the Icarus shim warn that its simulation had already run and that its
port counts no longer matched, and the run was void. libvvp cannot be
restarted inside one process. The cal bench is therefore two runs at the same
corner and sample: the calibration transient, and the filter's AC response at
every code.
