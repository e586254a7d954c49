Adaptively biased body-driven mirror, pMOS form
===============================================

``body_mirror_pmos`` is a 1:1 current mirror on sg13_lv_pmos whose input sets the common well voltage of the pair instead of its gate voltage. You must tie BODY to IN at the level above. BODY is a pin of its own only so that a testbench can measure the body current through a 0 V source between the two.

How it works
------------

M1 and M2 share the gate voltage VG and the well net BODY. M1 has its drain on IN, which is tied to BODY, so the input current forward-biases the well until M1 carries it, and M2 copies the current. VG comes from the diode-connected replica MB7, which is M1 scaled down by k and whose well sits at VX. The stack MB5 and MB6 puts VX one saturation voltage below VDD, because MB6 carries (1 + n) I and MB5 carries I, which sets IF/IR of MB6 to 1 + m (1 + n). M1 therefore sits at the edge of saturation when the input equals the saturation current Isat, and deeper in saturation above it. The nMOS mirror MB1 to MB4 takes the bias current IREF = Isat / k and sinks I, n I and IREF.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 0.9 to 1.32 V
   * - VSS
     - ground
     - substrate and nMOS sources
   * - IREF
     - input
     - bias current Isat / k = 0.5 uA flowing into the pin
   * - IN
     - input
     - mirror input, 5 to 50 uA drawn out of the pin
   * - BODY
     - inout
     - well of M1 and M2, tied to IN by the user
   * - OUT
     - output
     - mirror output, current sourced from the pin

Sizing
------

The default spec object keeps the specification's operating point (Isat = 5 uA, inputs of 5 to 50 uA, 0.9 to 1.32 V, -40 to 125 C, the five corners, m = n = 4, tail ratio 10). The sizing is given in units. A pMOS unit is one finger of 10 um by 4 um, an nMOS unit one finger of 0.3 um by 10 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Size
     - Island
   * - M1, M2
     - k j = 10 each
     - 100 um / 4 um, 10 fingers
     - BODY, two lines in a common centroid
   * - MB7
     - j = 1
     - 10 um / 4 um
     - VX
   * - MB6
     - 2 j = 2
     - 20 um / 4 um
     - VDD
   * - MB5
     - 2 j m = 8
     - 80 um / 4 um
     - VDD
   * - MB1, MB4
     - 2 (1 + n) = 10 each
     - 3 um / 10 um
     - substrate
   * - MB2
     - 4
     - 1.2 um / 10 um
     - substrate
   * - MB3
     - 4 n = 16
     - 4.8 um / 10 um
     - substrate

MB7 is j units, MB6 2 j and MB5 2 j m, so that M1 over MB7 stays k for every j and the saturation current stays Isat. Every row holds one dummy finger at each end, with gate, source and drain on the well net.

The length of 4 um is chosen for the compliance row, which depends almost only on L. The narrow, long nMOS unit is chosen for the supply row, which is set by the output conductance of MB4: its drain is VG, which follows the supply.

Layout
------

Each row of devices is drawn in its own guard ring. The BODY island holds M1, M2 and their dummies, the VX island holds MB7, and the VDD well holds MB5 and MB6, each with an ntap ring on its own net. The nMOS sinks sit in a ptap ring, and an outer ptap ring surrounds the block. Long rows are folded into lines of equal length, row by row, which keeps every centroid at the middle of the island. A channel of vertical Metal1 wires at the left joins the Metal2 tracks of the islands, and the ports are labelled on those wires.

Figures
-------

FIGURES_TABLE
