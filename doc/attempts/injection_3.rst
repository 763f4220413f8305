Injection row, attempt 3: the minimum plate as first drawn
==========================================================

Change
------

The 1 x 1 um plate of attempt 1, drawn in the first layout of the pixel core and extracted. The extraction adds
0.21 fF of wiring between IN and the switch node beside the MIM. That wiring carries no cap corner in the
extraction, so it dilutes the plate's move a little.

Netlist
-------

The pixel core as extracted by signoff from the first layout (capacitance only). Around Cinj it holds:

.. code-block:: spice

   XC1 IN PLATE sky130_fd_pr__cap_mim_m3_1 W=1 L=1
   C_wire IN PLATE 0.21f

with the switch devices of attempt 1 and the extracted wiring of the rest of the core. The extracted netlist is
built output and is not kept.

Command
-------

.. code-block:: sh

   signoff sim signoff/issapix.toml injection --corner tt --samples 0
   signoff sim signoff/issapix.toml injection --corner ss --samples 0
   signoff sim signoff/issapix.toml injection --corner ff --samples 0

Figures
-------

gain_mismatch_pct of the injection bench, 600 e-, extraction:

===== ======= =======
tt    ss      ff
===== ======= =======
2.84  28.07   22.21
===== ======= =======

This is the best of the three at ss and ff. At 3000 e- the mismatch at tt was 0.13 %, so about 17 e- of the
600 e- injection was a fixed charge rather than a gain error. A metal capacitor added on purpose to dilute the MIM
further would pass the row only by leaving the specified minimum plate, so it was not tried. These figures are
those recorded in the design notes (Injection row) when the attempt was run; they were not run again for this
record.
