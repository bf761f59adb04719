Design failures
===============

Each failure met while designing, with its cause and its fix.

Reference start-up too slow at ss_cold
--------------------------------------
The start-up's pull-up was first gated by the NMOS bias node. The supply ramp couples that node
up to about 0.5 V with no current flowing, so the pull-up lost its drive, the kick stayed weak
and the loop started only after about 8 us at ss_cold (startup bench, 3.6 us after the crossing).
The pull-up is now gated by vss, and the sense device was cut to a fifth of the NMOS unit.

Start-up current left running
-----------------------------
One pfet_01v8 of 0.42/20 um as the always-on pull-up drew 0.54 uA after the start. Four of them
in series draw 0.135 uA at tt. The kit has no pfet_01v8 bin beyond 20 um of length.

Start-up band measure voided the run
------------------------------------
The upper edge of the 2% band was first measured on its own, and that measure fails when the
current never overshoots, which voids the run. The bench now measures the last crossing of
the absolute error with the band.

Sequencer double-clocked behind d_cosim
---------------------------------------
With the adc_bridge thresholds apart (0.8 and 1.0 V), the bridge passes an unknown state while
the clock crosses between them, and the Verilog posedge fires on both 0 to x and x to 1, so
every flop clocked twice. Both thresholds are now set to half the supply, which gives a clean
0 to 1 step.

Control-section arithmetic in the decks
---------------------------------------
In an ngspice .control section, ``>`` in a ``let`` is read as an output redirect, and braces are
not evaluated in ``tran`` arguments. The decks use ``gt``, ``floor`` and plain numbers there.
