* BEARD divider well diodes
.subckt divider_wells TAP n2 n3 n4 n5 n6 n7 n8 n9 VSS

* two wells a node
* Each node carries the two n-wells of the position above it, each drawn 6.16 by 3.62 um and tied to
* that position's source. The extraction of the drawn divider has no well junction, so the kit's
* n-well to substrate diode stands for each well here. The wells on TOP are fed by the OTA's output.
XWTAP_A TAP VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 1
XWTAP_B TAP VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 1
XWN2_A n2 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 2
XWN2_B n2 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 2
XWN3_A n3 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 3
XWN3_B n3 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 3
XWN4_A n4 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 4
XWN4_B n4 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 4
XWN5_A n5 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 5
XWN5_B n5 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 5
XWN6_A n6 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 6
XWN6_B n6 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 6
XWN7_A n7 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 7
XWN7_B n7 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 7
XWN8_A n8 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 8
XWN8_B n8 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 8
XWN9_A n9 VSS ddnwpsub w=6.16u l=3.62u $ drawn well of position 9
XWN9_B n9 VSS ddnwpsub w=6.16u l=3.62u $ mirrored well of position 9
.ends divider_wells
