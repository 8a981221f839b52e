# zcd: GN at a kit gate

When the replica gates were first made to follow GN, GN went straight to an input of the nand2 that forms RGN. In the zcd bench at tt (a rerun of the deck with every node saved, schematic) GN dipped to -0.23 V when SW fell at the start of LS, because the power NMOS couples the SW step into its own gate, and the nand2 input then saw 2.03 V against AVDD.

GN now reaches the nand2 through a PMOS (MPG) with its gate on AVSS, which passes GN only above |Vtp|, and an NMOS on LS_N clears the inner node GNF between low-side pulses. GNF stays within a few tens of millivolts of the rails, and MPG sees at most VIN from gate to source.
