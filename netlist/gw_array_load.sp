* well junctions of gw_array for the benches that run the sensor without the array: its 256 bitcells
* and 16 replica cells, idle with the word lines low and the bit lines precharged to VDD
* each kit device below stands for one device of every cell at that device's bias, with nf the number
* of cells, so w, ad, as, pd and ps are the cell's values times the count; because the kit's permod
* counts the gate edge in pd and ps and takes w off them again, the sums match the separate devices;
* narrow devices carrying a whole cell's perimeters (gw_cell_load) draw about a third more at 85 C
* every bitcell holds a '0' on one side and a '1' on the other, so the sides are counted, not the data;
* the replica cells hold '0' on Q and have no second pass gate
.subckt gw_array_load VDD VSS NWTAP PWTAP bitcells=256
.param cells={bitcells+16}

* n+ in the p-well: the on pull-down between the '0' node and VSS
XPDON VSS VDD VSS PWTAP sky130_fd_pr__nfet_01v8 w={0.84*cells} l=0.15 nf={cells}
+ ad={0.1764*cells} as={0.1764*cells} pd={2.1*cells} ps={2.1*cells}

* n+ in the p-well: the off pull-down from the '1' node to VSS
XPDOFF VDD VSS VSS PWTAP sky130_fd_pr__nfet_01v8 w={0.84*cells} l=0.15 nf={cells}
+ ad={0.1764*cells} as={0.1764*cells} pd={2.1*cells} ps={2.1*cells}

* n+ in the p-well: the pass gate from its bit line to the '0' node
XPG0 VDD VSS VSS PWTAP sky130_fd_pr__nfet_01v8 w={0.42*cells} l=0.15 nf={cells}
+ ad={0.0882*cells} as={0.0882*cells} pd={1.26*cells} ps={1.26*cells}

* n+ in the p-well: the pass gate from its bit line to the '1' node, bitcells only
XPG1 VDD VSS VDD PWTAP sky130_fd_pr__nfet_01v8 w={0.42*bitcells} l=0.15 nf={bitcells}
+ ad={0.0882*bitcells} as={0.0882*bitcells} pd={1.26*bitcells} ps={1.26*bitcells}

* p+ in the n-well: the on pull-up from VDD to the '1' node
XPUON VDD VSS VDD NWTAP sky130_fd_pr__pfet_01v8 w={0.42*cells} l=0.15 nf={cells}
+ ad={0.0882*cells} as={0.0882*cells} pd={1.26*cells} ps={1.26*cells}

* p+ in the n-well: the off pull-up from VDD to the '0' node
XPUOFF VSS VDD VDD NWTAP sky130_fd_pr__pfet_01v8 w={0.42*cells} l=0.15 nf={cells}
+ ad={0.0882*cells} as={0.0882*cells} pd={1.26*cells} ps={1.26*cells}
.ends gw_array_load
