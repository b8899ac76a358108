Design review of the plan: cases that held
==========================================

Cases from a second reading of the plan and the specification that proved true for the plan as
written, and what the design does about each.

1. Output common mode not held
------------------------------

With I_Mc and I_cm fixed by the reference current, OUT = VDD − R_L (I_Mc + I_cm) follows the
supply and the sheet resistance, and no row read it. The first circuit showed it: 0.72 V at
fs_hot to 1.29 V at ff_hot (func bench, out_dc_v). The circuit now holds OUT at VDD/2 through a
replica (kg_cmrep: a replica load of string units, a replica of the copy current and an
amplifier), and the project row ``output_common_mode`` holds it within 0.8–1.0 V at every corner.

2. The assembled core not compared or extracted
-----------------------------------------------

Listing only the leaves for sign-off leaves the wiring between them (tap lines, fb, A, n3)
unchecked and its capacitance out of the extracted rows. The core is not drawn yet; the rule is
kept in the ``drawn-core`` item of ``signoff/pending``: the core is drawn, checked (DRC, LVS by
netgen) and extracted as one assembled cell, in an analog configuration of its own.

3. A start-up that settles in the wrong state
---------------------------------------------

Timing the outputs against the end of the same ramp passes a bias that stays stuck. The start-up
bench takes the final values from the operating point at full supply (the one the gain bench
uses), written to ``startup_op.raw``, and prints no figure when the outputs end outside 10 mV of
them. The bias now has one loop (the cascoded reference, vbpc → vbn → vbpc) and the replica loop;
the bench shows both starting at every corner.
