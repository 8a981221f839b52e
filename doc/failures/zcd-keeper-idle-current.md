# zcd: keepers on the common-gate sources drew idle current

The first cut of the LS-switched replicas added two NMOS keepers from AVDD to SZ and SV, gated while the replicas were off, so that the replica chains could not pull the common-gate sources below ground on the body diode. With SZ held near 0.9 V and O1Z held at AVSS, the common-gate device MZ conducted in reverse from SZ to O1Z, and the keepers fed 8.6 uA each into the clamps. The zcd bench at tt (schematic) read 23.0 uA with CMP_EN high and ZEN low, against about 6 uA for the bias mirror and reference alone, and 11.5 nA with CMP_EN low.

The keepers were removed. MKZ now holds O1Z low from RGN, while the replicas are off, and MKV holds O1V low until VL is ready, so no path from AVDD through MZ or MV remains. The same bench then read 5.86 uA idle and 0.33 nA disabled at tt.
