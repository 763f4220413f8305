Injection row, attempt 1: the minimum plate as designed
=======================================================

Change
------

None. Cinj is the specified minimum cap_mim_m3_1, a 1 x 1 um plate, driven between VTP and VSS by two nfet
switches. This attempt measures what the row gives for the design as it stands, before layout.

Netlist
-------

The schematic of the injection block (xschem/inject.sch as netlisted by ``make netlists``):

.. code-block:: spice

   .subckt inject IN VTP TP_HI VDD VSS
   XC1 IN PLATE sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
   XM1 VTP TP_HI PLATE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
   XM2 PLATE TP_LO VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
   XM3 TP_LO TP_HI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
   XM4 TP_LO TP_HI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
   .ends

(Junction areas and perimeters as in the schematic are left out here.) The pixel core around it is the schematic
of its four leaves.

Command
-------

.. code-block:: sh

   signoff sim signoff/issapix.toml injection --corner tt --schematic --samples 0
   signoff sim signoff/issapix.toml injection --corner ss --schematic --samples 0
   signoff sim signoff/issapix.toml injection --corner ff --schematic --samples 0

Figures
-------

gain_mismatch_pct of the injection bench, 600 e-, schematic:

===== ======= =======
tt    ss      ff
===== ======= =======
0.14  30.60   25.16
===== ======= =======

The row's limit is 10 %. At ss and ff the figure is the move of the minimum plate at its cap corner against
typical (+30.7 % and -25.1 % by the kit's parameters), because the charge is taken from Cinj at typical. These
figures are those recorded in the design notes (Injection row) when the attempt was run; they were not run again
for this record.
