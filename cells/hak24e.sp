* hak24e: 24 GHz transmit source, top level with the lumped inductors

* Decks include the blocks themselves. This file holds the top level alone, so a bench can
* put an extracted core in place of the schematic one.
.subckt hak24e VDD VDDPA VSS IREF VTUNE B2 B1 B0 EN_OSC EN_PA RFOUT
XVCO VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT vco
XLTP CT TANKP ind l=172p
XLTN CT TANKN ind l=172p

XCORE VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN hak24e_core
XLBUF VDD BUFD ind l=78p
XLN SWG NEUT ind l=320p

XMATCH VDDPA VSS DRAIN RFOUT match

* wire loads between the blocks, estimated (plain capacitors)
* Floorplan: the oscillator left of the core with its tank pins up, the tank inductor 20 um
* above them, L_buf over the cascode, L_n under the switch and the match right of the drain.
* Each route is its length and width at the kit's extraction coefficients over substrate
* (TopMetal2 3.2 aF/um2 and 31 aF/um an edge, TopMetal1 5.6 and 37), plus a quarter for fill
* and neighbours. Routes inside a drawn block are in its extracted netlist.
* tank nodes: 25 um of 5 um TopMetal2 to the inductor and 65 um of 3 um TopMetal1 to the
* buffer inputs, 8 fF a side before the allowance
CWTP TANKP VSS 10f
CWTN TANKN VSS 10f
* centre tap round the spiral, 80 um of 4 um TopMetal2
CWCT CT VSS 7.5f
* cascode drain up to L_buf, 75 um of 6 um TopMetal2
CWBUFD BUFD VSS 8f
* L_n's two leads, 70 and 45 um of 4 um TopMetal2
CWSWG SWG VSS 7f
CWNEUT NEUT VSS 4f
* switch drain to the match, 50 um of 10 um TopMetal2
CWDRAIN DRAIN VSS 6f
.ends hak24e
