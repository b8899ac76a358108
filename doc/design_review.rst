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
unchecked and its capacitance out of the extracted rows. The core (kg_core: both sides' level
shifter, boost, mirror, switches and string) is now drawn as one assembled cell (``layout/``) and
signed off in its own analog configuration, ``signoff/kg_core.toml``: DRC, LVS by netgen against
``circuit/kg_core.spice`` (so the wiring between the blocks is compared), extraction, the project
rows core_symmetry and core_area, and a planted layout fault (``tests/faults/``, the two sides'
tap straps swapped) that LVS must catch. The whole IP's rows are run on the extracted core.

3. A start-up that settles in the wrong state
---------------------------------------------

Timing the outputs against the end of the same ramp passes a bias that stays stuck. The start-up
bench takes the final values from the operating point at full supply (the one the gain bench
uses), written to ``startup_op.raw``, and prints no figure when the outputs end outside 10 mV of
them. The bias now has one loop (the cascoded reference, vbpc → vbn → vbpc) and the replica loop;
the bench shows both starting at every corner.
