Injection row, attempt 2: the minimum plate in series with a large one
======================================================================

Change
------

A 10 x 10 um cap_mim_m3_1 was put in series with the 1 x 1 um plate between IN and the switch node. The large
plate moves less at the cap corners (+13.6 % and -12.7 %), so the idea was that it would dilute the small plate's
move in the series value. The series value is within about
1 % of the small plate alone, so the dilution is weak.

Netlist
-------

The injection block of attempt 1 with one more plate (junction areas left out):

.. code-block:: spice

   .subckt inject IN VTP TP_HI VDD VSS
   XC1 IN MID sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
   XC2 MID PLATE sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
   XM1 VTP TP_HI PLATE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
   XM2 PLATE TP_LO VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
   XM3 TP_LO TP_HI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
   XM4 TP_LO TP_HI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
   .ends

The pixel core around it is the schematic of its four leaves.

Command
-------

.. code-block:: sh

   signoff sim signoff/issapix.toml injection --corner tt --schematic --samples 0
   signoff sim signoff/issapix.toml injection --corner ss --schematic --samples 0
   signoff sim signoff/issapix.toml injection --corner ff --schematic --samples 0

Figures
-------

The bench then counts the small plate alone as the injected charge, so its figure at tt is 1.14 % low by
construction. Each corner's gain ratio was therefore taken against the ratio at tt:

========= ======= =======
tt        ss      ff
========= ======= =======
reference 29.8    25.0
========= ======= =======

Both extremes stay far outside the 10 % of the row, and hardly better than attempt 1. These figures are those
recorded in the design notes (Injection row) when the attempt was run; they were not run again for this record.
