.subckt gw_ctrl CLK A0 A1 A2 A3 A4 A5 WE D0 D1 D2 D3 RBL SENSE0 SENSE1 SENSE2 SENSE3 SENSEB0 SENSEB1 SENSEB2 SENSEB3
+ PCHB WLEN SAE WEN SELB0 SELB1 SELB2 SELB3 WSEL0 WSEL1 WSEL2 WSEL3 WCOL0 WCOL1 WCOL2 WCOL3 RWL ROW0 ROW1 ROW2 ROW3 DATA0 DATA1 DATA2 DATA3 Q0 Q1 Q2 Q3 VDD VSS

* clock
XCK CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_4 $ eleven flop clock pins

* input registers
XFA0 CK A0 VSS VSS VDD VDD COL0 COL0B sky130_fd_sc_hd__dfxbp_1
XFA1 CK A1 VSS VSS VDD VDD COL1 COL1B sky130_fd_sc_hd__dfxbp_1
XFA2 CK A2 VSS VSS VDD VDD ROW0 sky130_fd_sc_hd__dfxtp_1
XFA3 CK A3 VSS VSS VDD VDD ROW1 sky130_fd_sc_hd__dfxtp_1
XFA4 CK A4 VSS VSS VDD VDD ROW2 sky130_fd_sc_hd__dfxtp_1
XFA5 CK A5 VSS VSS VDD VDD ROW3 sky130_fd_sc_hd__dfxtp_1
XFWE CK WE VSS VSS VDD VDD WEQ sky130_fd_sc_hd__dfxtp_1
XFD0 CK D0 VSS VSS VDD VDD DATA0 sky130_fd_sc_hd__dfxtp_1
XFD1 CK D1 VSS VSS VDD VDD DATA1 sky130_fd_sc_hd__dfxtp_1
XFD2 CK D2 VSS VSS VDD VDD DATA2 sky130_fd_sc_hd__dfxtp_1
XFD3 CK D3 VSS VSS VDD VDD DATA3 sky130_fd_sc_hd__dfxtp_1

* column select, all off until SELENB falls
* The selects open only late in the high phase, so that a write driver can never see the previous
* cycle's column while the address registers settle.
XS0 COL0 COL1 SELENB VSS VSS VDD VDD SELB0 sky130_fd_sc_hd__or3_2 $ eight read pass gates and 50 um of wire
XS1 COL0B COL1 SELENB VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__or3_2
XS2 COL0 COL1B SELENB VSS VSS VDD VDD SELB2 sky130_fd_sc_hd__or3_2
XS3 COL0B COL1B SELENB VSS VSS VDD VDD SELB3 sky130_fd_sc_hd__or3_2

* write select, the same decode gated by the registered write enable
XW0 COL0 COL1 WSELENB VSS VSS VDD VDD WSEL0 sky130_fd_sc_hd__nor3_2 $ eight write pass gates and 50 um of wire
XW1 COL0B COL1 WSELENB VSS VSS VDD VDD WSEL1 sky130_fd_sc_hd__nor3_2
XW2 COL0 COL1B WSELENB VSS VSS VDD VDD WSEL2 sky130_fd_sc_hd__nor3_2
XW3 COL0B COL1B WSELENB VSS VSS VDD VDD WSEL3 sky130_fd_sc_hd__nor3_2

* written column, bit-line loads off
* WCOL is not gated by the clock. With the loads on the clock-gated write select, the select rose
* too late at sf_cold and the written cell did not flip. The loads are still partly on while the
* word line opens, which holds up the undriven bit line of the written column. A nor3_2 left them
* on so long that, once the word line fell slowly, the write of a '0' at fs_hot held the driven
* bit line near 0.35 V and the cell flipped back as the word line closed; the nor3_4 turns them
* off about 0.1 ns sooner (sixteen-cycle deck at fs_hot, design notes)
XWQB WEQ VSS VSS VDD VDD WEQB sky130_fd_sc_hd__inv_1
XL0 COL0 COL1 WEQB VSS VSS VDD VDD WCOL0 sky130_fd_sc_hd__nor3_4 $ eight bit-line loads, about 35 ff of gate, and 50 um of wire
XL1 COL0B COL1 WEQB VSS VSS VDD VDD WCOL1 sky130_fd_sc_hd__nor3_4
XL2 COL0 COL1B WEQB VSS VSS VDD VDD WCOL2 sky130_fd_sc_hd__nor3_4
XL3 COL0B COL1B WEQB VSS VSS VDD VDD WCOL3 sky130_fd_sc_hd__nor3_4

* phase delays
XDL1 CLK VSS VSS VDD VDD CKD1 sky130_fd_sc_hd__clkdlybuf4s25_1
XDL2 CKD1 VSS VSS VDD VDD CKD2 sky130_fd_sc_hd__clkdlybuf4s25_1
XDL3 CKD2 VSS VSS VDD VDD CKD3 sky130_fd_sc_hd__clkdlybuf4s25_1
XDL4 CKD3 VSS VSS VDD VDD CKD4 sky130_fd_sc_hd__clkdlybuf4s25_1

* select enable and write enable, after the registers and the column decode have settled
* (CKD3 is three delay cells after CLK against about two for clock to q and the decode)
XSE CKD3 CLK VSS VSS VDD VDD SELENB sky130_fd_sc_hd__nand2_2 $ four or3 inputs
XWSE WEQ CKD3 CLK VSS VSS VDD VDD WSELENB sky130_fd_sc_hd__nand3_2 $ four nor3 inputs
XWEN WEQ CKD3 CLK VSS VSS VDD VDD WEN sky130_fd_sc_hd__and3_2 $ four write drivers

* word-line enable, closed by the replica bit line
XWA CKD4 CLK VSS VSS VDD VDD CKA sky130_fd_sc_hd__and2_1 $ one delay cell after the selects, so a write's bit line is low when the cell opens
XWN CKA RBL VSS VSS VDD VDD WLENB sky130_fd_sc_hd__nand2_2 $ single pmos on RBL, so it trips early on the falling edge
XWLE WLENB VSS VSS VDD VDD WLEN sky130_fd_sc_hd__inv_8 $ sixteen nand3 inputs and 40 um of wire

* replica word line
* RWL is one buffer behind WLEN and so leads the word lines by part of the decoder delay. A copy
* of the whole decoder path lets the bit lines swing further, and RWL straight from WLENB closes
* the word line before it reaches VDD.
XRWL WLEN VSS VSS VDD VDD RWL sky130_fd_sc_hd__buf_2 $ one replica pass gate

* precharge
* PCHB falls only after CKA, so that RBL, recovering under precharge, cannot reopen WLEN while the
* clock edge is still on its way through the and2
XPC CLK CKA VSS VSS VDD VDD PCHB sky130_fd_sc_hd__or2_4 $ 21 precharge blocks and 50 um of wire, about 110 ff

* sense enable, reads only
* SAE comes from RBL through two gates against four on the word-line stop path, because the
* bit-line loads restore the split within about 0.1 ns of the word line closing.
XSN RBL WEQ VSS VSS VDD VDD SAEI sky130_fd_sc_hd__nor2_1
XSB SAEI VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4 $ four sense amplifiers and 40 um of wire

* output latches
* both sense outputs are low between accesses, so each nor latch holds its word until the next
* read; a write sets it too, through the data line that the write driver pulls low
XLS0 SENSE0 QL0 VSS VSS VDD VDD QN0 sky130_fd_sc_hd__nor2_1
XLR0 SENSEB0 QN0 VSS VSS VDD VDD QL0 sky130_fd_sc_hd__nor2_1
XQ0 QN0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__inv_2 $ 10 ff of next stage
XLS1 SENSE1 QL1 VSS VSS VDD VDD QN1 sky130_fd_sc_hd__nor2_1
XLR1 SENSEB1 QN1 VSS VSS VDD VDD QL1 sky130_fd_sc_hd__nor2_1
XQ1 QN1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__inv_2
XLS2 SENSE2 QL2 VSS VSS VDD VDD QN2 sky130_fd_sc_hd__nor2_1
XLR2 SENSEB2 QN2 VSS VSS VDD VDD QL2 sky130_fd_sc_hd__nor2_1
XQ2 QN2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__inv_2
XLS3 SENSE3 QL3 VSS VSS VDD VDD QN3 sky130_fd_sc_hd__nor2_1
XLR3 SENSEB3 QN3 VSS VSS VDD VDD QL3 sky130_fd_sc_hd__nor2_1
XQ3 QN3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__inv_2
.ends gw_ctrl
