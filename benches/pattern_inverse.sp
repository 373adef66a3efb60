pattern_inverse: inverse checkerboard written over the checkerboard and read at 50 MHz
* written by tools/write_memory_benches.py
.include netlist/gw_macro.sp

* supply and clock
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 39.95n 100p 100p 9.9n 20n)
RCLK clk_src clk 200

* sensor: trim code 15, one reset pulse, injector and alarm input idle
RT0 trim0 vdd 1k
RT1 trim1 vdd 1k
RT2 trim2 vdd 1k
RT3 trim3 vdd 1k
VRST rst_src 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
RRST rst_src rst 1k
RINJP inj_p 0 1k
RINJN inj_n 0 1k
RAIN alarm_in 0 1k

XMACRO clk a0 a1 a2 a3 a4 a5 we d0 d1 d2 d3 rst trim0 trim1 trim2 trim3 inj_p inj_n alarm_in
+ q0 q1 q2 q3 flag alarm vdd 0 gw_macro

* next stage on every output
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CFLAG flag 0 10f
CALARM alarm 0 10f

* start from the written checkerboard; the output latches hold 0, since a symmetric latch would
* otherwise settle at its metastable point in the operating point

.nodeset v(xmacro.xarray.xr0.xc0.q)=0
.nodeset v(xmacro.xarray.xr0.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc2.q)=0
.nodeset v(xmacro.xarray.xr0.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc4.q)=0
.nodeset v(xmacro.xarray.xr0.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc6.q)=0
.nodeset v(xmacro.xarray.xr0.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc8.q)=0
.nodeset v(xmacro.xarray.xr0.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc10.q)=0
.nodeset v(xmacro.xarray.xr0.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc12.q)=0
.nodeset v(xmacro.xarray.xr0.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr0.xc14.q)=0
.nodeset v(xmacro.xarray.xr0.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc1.q)=0
.nodeset v(xmacro.xarray.xr1.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc3.q)=0
.nodeset v(xmacro.xarray.xr1.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc5.q)=0
.nodeset v(xmacro.xarray.xr1.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc7.q)=0
.nodeset v(xmacro.xarray.xr1.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc9.q)=0
.nodeset v(xmacro.xarray.xr1.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc11.q)=0
.nodeset v(xmacro.xarray.xr1.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc13.q)=0
.nodeset v(xmacro.xarray.xr1.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr1.xc15.q)=0
.nodeset v(xmacro.xarray.xr2.xc0.q)=0
.nodeset v(xmacro.xarray.xr2.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc2.q)=0
.nodeset v(xmacro.xarray.xr2.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc4.q)=0
.nodeset v(xmacro.xarray.xr2.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc6.q)=0
.nodeset v(xmacro.xarray.xr2.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc8.q)=0
.nodeset v(xmacro.xarray.xr2.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc10.q)=0
.nodeset v(xmacro.xarray.xr2.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc12.q)=0
.nodeset v(xmacro.xarray.xr2.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr2.xc14.q)=0
.nodeset v(xmacro.xarray.xr2.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc1.q)=0
.nodeset v(xmacro.xarray.xr3.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc3.q)=0
.nodeset v(xmacro.xarray.xr3.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc5.q)=0
.nodeset v(xmacro.xarray.xr3.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc7.q)=0
.nodeset v(xmacro.xarray.xr3.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc9.q)=0
.nodeset v(xmacro.xarray.xr3.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc11.q)=0
.nodeset v(xmacro.xarray.xr3.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc13.q)=0
.nodeset v(xmacro.xarray.xr3.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr3.xc15.q)=0
.nodeset v(xmacro.xarray.xr4.xc0.q)=0
.nodeset v(xmacro.xarray.xr4.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc2.q)=0
.nodeset v(xmacro.xarray.xr4.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc4.q)=0
.nodeset v(xmacro.xarray.xr4.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc6.q)=0
.nodeset v(xmacro.xarray.xr4.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc8.q)=0
.nodeset v(xmacro.xarray.xr4.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc10.q)=0
.nodeset v(xmacro.xarray.xr4.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc12.q)=0
.nodeset v(xmacro.xarray.xr4.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr4.xc14.q)=0
.nodeset v(xmacro.xarray.xr4.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc1.q)=0
.nodeset v(xmacro.xarray.xr5.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc3.q)=0
.nodeset v(xmacro.xarray.xr5.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc5.q)=0
.nodeset v(xmacro.xarray.xr5.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc7.q)=0
.nodeset v(xmacro.xarray.xr5.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc9.q)=0
.nodeset v(xmacro.xarray.xr5.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc11.q)=0
.nodeset v(xmacro.xarray.xr5.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc13.q)=0
.nodeset v(xmacro.xarray.xr5.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr5.xc15.q)=0
.nodeset v(xmacro.xarray.xr6.xc0.q)=0
.nodeset v(xmacro.xarray.xr6.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc2.q)=0
.nodeset v(xmacro.xarray.xr6.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc4.q)=0
.nodeset v(xmacro.xarray.xr6.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc6.q)=0
.nodeset v(xmacro.xarray.xr6.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc8.q)=0
.nodeset v(xmacro.xarray.xr6.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc10.q)=0
.nodeset v(xmacro.xarray.xr6.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc12.q)=0
.nodeset v(xmacro.xarray.xr6.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr6.xc14.q)=0
.nodeset v(xmacro.xarray.xr6.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc1.q)=0
.nodeset v(xmacro.xarray.xr7.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc3.q)=0
.nodeset v(xmacro.xarray.xr7.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc5.q)=0
.nodeset v(xmacro.xarray.xr7.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc7.q)=0
.nodeset v(xmacro.xarray.xr7.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc9.q)=0
.nodeset v(xmacro.xarray.xr7.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc11.q)=0
.nodeset v(xmacro.xarray.xr7.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc13.q)=0
.nodeset v(xmacro.xarray.xr7.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr7.xc15.q)=0
.nodeset v(xmacro.xarray.xr8.xc0.q)=0
.nodeset v(xmacro.xarray.xr8.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc2.q)=0
.nodeset v(xmacro.xarray.xr8.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc4.q)=0
.nodeset v(xmacro.xarray.xr8.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc6.q)=0
.nodeset v(xmacro.xarray.xr8.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc8.q)=0
.nodeset v(xmacro.xarray.xr8.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc10.q)=0
.nodeset v(xmacro.xarray.xr8.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc12.q)=0
.nodeset v(xmacro.xarray.xr8.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr8.xc14.q)=0
.nodeset v(xmacro.xarray.xr8.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc1.q)=0
.nodeset v(xmacro.xarray.xr9.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc3.q)=0
.nodeset v(xmacro.xarray.xr9.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc5.q)=0
.nodeset v(xmacro.xarray.xr9.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc7.q)=0
.nodeset v(xmacro.xarray.xr9.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc9.q)=0
.nodeset v(xmacro.xarray.xr9.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc11.q)=0
.nodeset v(xmacro.xarray.xr9.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc13.q)=0
.nodeset v(xmacro.xarray.xr9.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr9.xc15.q)=0
.nodeset v(xmacro.xarray.xr10.xc0.q)=0
.nodeset v(xmacro.xarray.xr10.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc2.q)=0
.nodeset v(xmacro.xarray.xr10.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc4.q)=0
.nodeset v(xmacro.xarray.xr10.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc6.q)=0
.nodeset v(xmacro.xarray.xr10.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc8.q)=0
.nodeset v(xmacro.xarray.xr10.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc10.q)=0
.nodeset v(xmacro.xarray.xr10.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc12.q)=0
.nodeset v(xmacro.xarray.xr10.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr10.xc14.q)=0
.nodeset v(xmacro.xarray.xr10.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc1.q)=0
.nodeset v(xmacro.xarray.xr11.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc3.q)=0
.nodeset v(xmacro.xarray.xr11.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc5.q)=0
.nodeset v(xmacro.xarray.xr11.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc7.q)=0
.nodeset v(xmacro.xarray.xr11.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc9.q)=0
.nodeset v(xmacro.xarray.xr11.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc11.q)=0
.nodeset v(xmacro.xarray.xr11.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc13.q)=0
.nodeset v(xmacro.xarray.xr11.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr11.xc15.q)=0
.nodeset v(xmacro.xarray.xr12.xc0.q)=0
.nodeset v(xmacro.xarray.xr12.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc2.q)=0
.nodeset v(xmacro.xarray.xr12.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc4.q)=0
.nodeset v(xmacro.xarray.xr12.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc6.q)=0
.nodeset v(xmacro.xarray.xr12.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc8.q)=0
.nodeset v(xmacro.xarray.xr12.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc10.q)=0
.nodeset v(xmacro.xarray.xr12.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc12.q)=0
.nodeset v(xmacro.xarray.xr12.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr12.xc14.q)=0
.nodeset v(xmacro.xarray.xr12.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc1.q)=0
.nodeset v(xmacro.xarray.xr13.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc3.q)=0
.nodeset v(xmacro.xarray.xr13.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc5.q)=0
.nodeset v(xmacro.xarray.xr13.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc7.q)=0
.nodeset v(xmacro.xarray.xr13.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc9.q)=0
.nodeset v(xmacro.xarray.xr13.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc11.q)=0
.nodeset v(xmacro.xarray.xr13.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc13.q)=0
.nodeset v(xmacro.xarray.xr13.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr13.xc15.q)=0
.nodeset v(xmacro.xarray.xr14.xc0.q)=0
.nodeset v(xmacro.xarray.xr14.xc1.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc2.q)=0
.nodeset v(xmacro.xarray.xr14.xc3.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc4.q)=0
.nodeset v(xmacro.xarray.xr14.xc5.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc6.q)=0
.nodeset v(xmacro.xarray.xr14.xc7.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc8.q)=0
.nodeset v(xmacro.xarray.xr14.xc9.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc10.q)=0
.nodeset v(xmacro.xarray.xr14.xc11.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc12.q)=0
.nodeset v(xmacro.xarray.xr14.xc13.q)={vdd}
.nodeset v(xmacro.xarray.xr14.xc14.q)=0
.nodeset v(xmacro.xarray.xr14.xc15.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc0.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc1.q)=0
.nodeset v(xmacro.xarray.xr15.xc2.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc3.q)=0
.nodeset v(xmacro.xarray.xr15.xc4.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc5.q)=0
.nodeset v(xmacro.xarray.xr15.xc6.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc7.q)=0
.nodeset v(xmacro.xarray.xr15.xc8.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc9.q)=0
.nodeset v(xmacro.xarray.xr15.xc10.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc11.q)=0
.nodeset v(xmacro.xarray.xr15.xc12.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc13.q)=0
.nodeset v(xmacro.xarray.xr15.xc14.q)={vdd}
.nodeset v(xmacro.xarray.xr15.xc15.q)=0
.nodeset v(xmacro.xctrl.ql0)=0
.nodeset v(xmacro.xctrl.ql1)=0
.nodeset v(xmacro.xctrl.ql2)=0
.nodeset v(xmacro.xctrl.ql3)=0

* address, write enable and data
VA0 a0_src 0 PWL(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd}
+ 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0
+ 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0 290n 0 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd}
+ 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 390n {vdd} 390.1n 0 410n 0 410.1n {vdd} 430n {vdd} 430.1n 0
+ 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd}
+ 550n {vdd} 550.1n 0 570n 0 570.1n {vdd} 590n {vdd} 590.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0
+ 650n 0 650.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 710n {vdd} 710.1n 0 730n 0 730.1n {vdd}
+ 750n {vdd} 750.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0 810n 0 810.1n {vdd} 830n {vdd} 830.1n 0
+ 850n 0 850.1n {vdd} 870n {vdd} 870.1n 0 890n 0 890.1n {vdd} 910n {vdd} 910.1n 0 930n 0 930.1n {vdd}
+ 950n {vdd} 950.1n 0 970n 0 970.1n {vdd} 990n {vdd} 990.1n 0 1010n 0 1010.1n {vdd} 1030n {vdd}
+ 1030.1n 0 1050n 0 1050.1n {vdd} 1070n {vdd} 1070.1n 0 1090n 0 1090.1n {vdd} 1110n {vdd} 1110.1n 0
+ 1130n 0 1130.1n {vdd} 1150n {vdd} 1150.1n 0 1170n 0 1170.1n {vdd} 1190n {vdd} 1190.1n 0 1210n 0
+ 1210.1n {vdd} 1230n {vdd} 1230.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0 1290n 0
+ 1290.1n {vdd} 1310n {vdd} 1310.1n 0 1330n 0 1330.1n {vdd} 1350n {vdd} 1350.1n 0 1370n 0
+ 1370.1n {vdd} 1390n {vdd} 1390.1n 0 1410n 0 1410.1n {vdd} 1430n {vdd} 1430.1n 0 1450n 0
+ 1450.1n {vdd} 1470n {vdd} 1470.1n 0 1490n 0 1490.1n {vdd} 1510n {vdd} 1510.1n 0 1530n 0
+ 1530.1n {vdd} 1550n {vdd} 1550.1n 0 1570n 0 1570.1n {vdd} 1590n {vdd} 1590.1n 0 1610n 0
+ 1610.1n {vdd} 1630n {vdd} 1630.1n 0 1650n 0 1650.1n {vdd} 1670n {vdd} 1670.1n 0 1690n 0
+ 1690.1n {vdd} 1710n {vdd} 1710.1n 0 1730n 0 1730.1n {vdd} 1750n {vdd} 1750.1n 0 1770n 0
+ 1770.1n {vdd} 1790n {vdd} 1790.1n 0 1810n 0 1810.1n {vdd} 1830n {vdd} 1830.1n 0 1850n 0
+ 1850.1n {vdd} 1870n {vdd} 1870.1n 0 1890n 0 1890.1n {vdd} 1910n {vdd} 1910.1n 0 1930n 0
+ 1930.1n {vdd} 1950n {vdd} 1950.1n 0 1970n 0 1970.1n {vdd} 1990n {vdd} 1990.1n 0 2010n 0
+ 2010.1n {vdd} 2030n {vdd} 2030.1n 0 2050n 0 2050.1n {vdd} 2070n {vdd} 2070.1n 0 2090n 0
+ 2090.1n {vdd} 2110n {vdd} 2110.1n 0 2130n 0 2130.1n {vdd} 2150n {vdd} 2150.1n 0 2170n 0
+ 2170.1n {vdd} 2190n {vdd} 2190.1n 0 2210n 0 2210.1n {vdd} 2230n {vdd} 2230.1n 0 2250n 0
+ 2250.1n {vdd} 2270n {vdd} 2270.1n 0 2290n 0 2290.1n {vdd} 2310n {vdd} 2310.1n 0 2330n 0
+ 2330.1n {vdd} 2350n {vdd} 2350.1n 0 2370n 0 2370.1n {vdd} 2390n {vdd} 2390.1n 0 2410n 0
+ 2410.1n {vdd} 2430n {vdd} 2430.1n 0 2450n 0 2450.1n {vdd} 2470n {vdd} 2470.1n 0 2490n 0
+ 2490.1n {vdd} 2510n {vdd} 2510.1n 0 2530n 0 2530.1n {vdd} 2550n {vdd} 2550.1n 0 2570n 0
+ 2570.1n {vdd})
RA0 a0_src a0 1k
VA1 a1_src 0 PWL(0 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0 150n 0 150.1n {vdd} 190n {vdd} 190.1n 0 230n 0
+ 230.1n {vdd} 270n {vdd} 270.1n 0 310n 0 310.1n {vdd} 350n {vdd} 350.1n 0 390n 0 390.1n {vdd}
+ 430n {vdd} 430.1n 0 470n 0 470.1n {vdd} 510n {vdd} 510.1n 0 550n 0 550.1n {vdd} 590n {vdd} 590.1n 0
+ 630n 0 630.1n {vdd} 670n {vdd} 670.1n 0 710n 0 710.1n {vdd} 750n {vdd} 750.1n 0 790n 0 790.1n {vdd}
+ 830n {vdd} 830.1n 0 870n 0 870.1n {vdd} 910n {vdd} 910.1n 0 950n 0 950.1n {vdd} 990n {vdd} 990.1n 0
+ 1030n 0 1030.1n {vdd} 1070n {vdd} 1070.1n 0 1110n 0 1110.1n {vdd} 1150n {vdd} 1150.1n 0 1190n 0
+ 1190.1n {vdd} 1230n {vdd} 1230.1n 0 1270n 0 1270.1n {vdd} 1310n {vdd} 1310.1n 0 1350n 0
+ 1350.1n {vdd} 1390n {vdd} 1390.1n 0 1430n 0 1430.1n {vdd} 1470n {vdd} 1470.1n 0 1510n 0
+ 1510.1n {vdd} 1550n {vdd} 1550.1n 0 1590n 0 1590.1n {vdd} 1630n {vdd} 1630.1n 0 1670n 0
+ 1670.1n {vdd} 1710n {vdd} 1710.1n 0 1750n 0 1750.1n {vdd} 1790n {vdd} 1790.1n 0 1830n 0
+ 1830.1n {vdd} 1870n {vdd} 1870.1n 0 1910n 0 1910.1n {vdd} 1950n {vdd} 1950.1n 0 1990n 0
+ 1990.1n {vdd} 2030n {vdd} 2030.1n 0 2070n 0 2070.1n {vdd} 2110n {vdd} 2110.1n 0 2150n 0
+ 2150.1n {vdd} 2190n {vdd} 2190.1n 0 2230n 0 2230.1n {vdd} 2270n {vdd} 2270.1n 0 2310n 0
+ 2310.1n {vdd} 2350n {vdd} 2350.1n 0 2390n 0 2390.1n {vdd} 2430n {vdd} 2430.1n 0 2470n 0
+ 2470.1n {vdd} 2510n {vdd} 2510.1n 0 2550n 0 2550.1n {vdd})
RA1 a1_src a1 1k
VA2 a2_src 0 PWL(0 0 110n 0 110.1n {vdd} 190n {vdd} 190.1n 0 270n 0 270.1n {vdd} 350n {vdd} 350.1n 0 430n 0
+ 430.1n {vdd} 510n {vdd} 510.1n 0 590n 0 590.1n {vdd} 670n {vdd} 670.1n 0 750n 0 750.1n {vdd}
+ 830n {vdd} 830.1n 0 910n 0 910.1n {vdd} 990n {vdd} 990.1n 0 1070n 0 1070.1n {vdd} 1150n {vdd}
+ 1150.1n 0 1230n 0 1230.1n {vdd} 1310n {vdd} 1310.1n 0 1390n 0 1390.1n {vdd} 1470n {vdd} 1470.1n 0
+ 1550n 0 1550.1n {vdd} 1630n {vdd} 1630.1n 0 1710n 0 1710.1n {vdd} 1790n {vdd} 1790.1n 0 1870n 0
+ 1870.1n {vdd} 1950n {vdd} 1950.1n 0 2030n 0 2030.1n {vdd} 2110n {vdd} 2110.1n 0 2190n 0
+ 2190.1n {vdd} 2270n {vdd} 2270.1n 0 2350n 0 2350.1n {vdd} 2430n {vdd} 2430.1n 0 2510n 0
+ 2510.1n {vdd})
RA2 a2_src a2 1k
VA3 a3_src 0 PWL(0 0 190n 0 190.1n {vdd} 350n {vdd} 350.1n 0 510n 0 510.1n {vdd} 670n {vdd} 670.1n 0 830n 0
+ 830.1n {vdd} 990n {vdd} 990.1n 0 1150n 0 1150.1n {vdd} 1310n {vdd} 1310.1n 0 1470n 0 1470.1n {vdd}
+ 1630n {vdd} 1630.1n 0 1790n 0 1790.1n {vdd} 1950n {vdd} 1950.1n 0 2110n 0 2110.1n {vdd} 2270n {vdd}
+ 2270.1n 0 2430n 0 2430.1n {vdd})
RA3 a3_src a3 1k
VA4 a4_src 0 PWL(0 0 350n 0 350.1n {vdd} 670n {vdd} 670.1n 0 990n 0 990.1n {vdd} 1310n {vdd} 1310.1n 0 1630n 0
+ 1630.1n {vdd} 1950n {vdd} 1950.1n 0 2270n 0 2270.1n {vdd})
RA4 a4_src a4 1k
VA5 a5_src 0 PWL(0 0 670n 0 670.1n {vdd} 1310n {vdd} 1310.1n 0 1950n 0 1950.1n {vdd})
RA5 a5_src a5 1k
VWE we_src 0 PWL(0 {vdd} 1310n {vdd} 1310.1n 0)
RWE we_src we 1k
VD0 d0_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 230n 0 230.1n {vdd} 250n {vdd} 250.1n 0 290n 0
+ 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 390n 0 390.1n {vdd}
+ 410n {vdd} 410.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0
+ 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0 650n 0 650.1n {vdd}
+ 690n {vdd} 690.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0
+ 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 890n {vdd} 890.1n 0 930n 0 930.1n {vdd}
+ 950n {vdd} 950.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd} 1050n {vdd}
+ 1050.1n 0 1090n 0 1090.1n {vdd} 1110n {vdd} 1110.1n 0 1130n 0 1130.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1190n 0 1190.1n {vdd} 1210n {vdd} 1210.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0 1290n 0
+ 1290.1n {vdd} 1330n {vdd} 1330.1n 0 1350n 0 1350.1n {vdd} 1370n {vdd} 1370.1n 0 1410n 0
+ 1410.1n {vdd} 1430n {vdd} 1430.1n 0 1450n 0 1450.1n {vdd} 1490n {vdd} 1490.1n 0 1510n 0
+ 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1570n 0 1570.1n {vdd} 1590n {vdd} 1590.1n 0 1610n 0
+ 1610.1n {vdd} 1650n {vdd} 1650.1n 0 1670n 0 1670.1n {vdd} 1690n {vdd} 1690.1n 0 1730n 0
+ 1730.1n {vdd} 1750n {vdd} 1750.1n 0 1770n 0 1770.1n {vdd} 1810n {vdd} 1810.1n 0 1830n 0
+ 1830.1n {vdd} 1850n {vdd} 1850.1n 0 1890n 0 1890.1n {vdd} 1910n {vdd} 1910.1n 0 1930n 0
+ 1930.1n {vdd} 1970n {vdd} 1970.1n 0 1990n 0 1990.1n {vdd} 2010n {vdd} 2010.1n 0 2050n 0
+ 2050.1n {vdd} 2070n {vdd} 2070.1n 0 2090n 0 2090.1n {vdd} 2130n {vdd} 2130.1n 0 2150n 0
+ 2150.1n {vdd} 2170n {vdd} 2170.1n 0 2210n 0 2210.1n {vdd} 2230n {vdd} 2230.1n 0 2250n 0
+ 2250.1n {vdd} 2290n {vdd} 2290.1n 0 2310n 0 2310.1n {vdd} 2330n {vdd} 2330.1n 0 2370n 0
+ 2370.1n {vdd} 2390n {vdd} 2390.1n 0 2410n 0 2410.1n {vdd} 2450n {vdd} 2450.1n 0 2470n 0
+ 2470.1n {vdd} 2490n {vdd} 2490.1n 0 2530n 0 2530.1n {vdd} 2550n {vdd} 2550.1n 0 2570n 0
+ 2570.1n {vdd})
RD0 d0_src d0 1k
VD1 d1_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 230n 0 230.1n {vdd} 250n {vdd} 250.1n 0 290n 0
+ 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 390n 0 390.1n {vdd}
+ 410n {vdd} 410.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0
+ 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0 650n 0 650.1n {vdd}
+ 690n {vdd} 690.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0
+ 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 890n {vdd} 890.1n 0 930n 0 930.1n {vdd}
+ 950n {vdd} 950.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd} 1050n {vdd}
+ 1050.1n 0 1090n 0 1090.1n {vdd} 1110n {vdd} 1110.1n 0 1130n 0 1130.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1190n 0 1190.1n {vdd} 1210n {vdd} 1210.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0 1290n 0
+ 1290.1n {vdd} 1330n {vdd} 1330.1n 0 1350n 0 1350.1n {vdd} 1370n {vdd} 1370.1n 0 1410n 0
+ 1410.1n {vdd} 1430n {vdd} 1430.1n 0 1450n 0 1450.1n {vdd} 1490n {vdd} 1490.1n 0 1510n 0
+ 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1570n 0 1570.1n {vdd} 1590n {vdd} 1590.1n 0 1610n 0
+ 1610.1n {vdd} 1650n {vdd} 1650.1n 0 1670n 0 1670.1n {vdd} 1690n {vdd} 1690.1n 0 1730n 0
+ 1730.1n {vdd} 1750n {vdd} 1750.1n 0 1770n 0 1770.1n {vdd} 1810n {vdd} 1810.1n 0 1830n 0
+ 1830.1n {vdd} 1850n {vdd} 1850.1n 0 1890n 0 1890.1n {vdd} 1910n {vdd} 1910.1n 0 1930n 0
+ 1930.1n {vdd} 1970n {vdd} 1970.1n 0 1990n 0 1990.1n {vdd} 2010n {vdd} 2010.1n 0 2050n 0
+ 2050.1n {vdd} 2070n {vdd} 2070.1n 0 2090n 0 2090.1n {vdd} 2130n {vdd} 2130.1n 0 2150n 0
+ 2150.1n {vdd} 2170n {vdd} 2170.1n 0 2210n 0 2210.1n {vdd} 2230n {vdd} 2230.1n 0 2250n 0
+ 2250.1n {vdd} 2290n {vdd} 2290.1n 0 2310n 0 2310.1n {vdd} 2330n {vdd} 2330.1n 0 2370n 0
+ 2370.1n {vdd} 2390n {vdd} 2390.1n 0 2410n 0 2410.1n {vdd} 2450n {vdd} 2450.1n 0 2470n 0
+ 2470.1n {vdd} 2490n {vdd} 2490.1n 0 2530n 0 2530.1n {vdd} 2550n {vdd} 2550.1n 0 2570n 0
+ 2570.1n {vdd})
RD1 d1_src d1 1k
VD2 d2_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 230n 0 230.1n {vdd} 250n {vdd} 250.1n 0 290n 0
+ 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 390n 0 390.1n {vdd}
+ 410n {vdd} 410.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0
+ 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0 650n 0 650.1n {vdd}
+ 690n {vdd} 690.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0
+ 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 890n {vdd} 890.1n 0 930n 0 930.1n {vdd}
+ 950n {vdd} 950.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd} 1050n {vdd}
+ 1050.1n 0 1090n 0 1090.1n {vdd} 1110n {vdd} 1110.1n 0 1130n 0 1130.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1190n 0 1190.1n {vdd} 1210n {vdd} 1210.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0 1290n 0
+ 1290.1n {vdd} 1330n {vdd} 1330.1n 0 1350n 0 1350.1n {vdd} 1370n {vdd} 1370.1n 0 1410n 0
+ 1410.1n {vdd} 1430n {vdd} 1430.1n 0 1450n 0 1450.1n {vdd} 1490n {vdd} 1490.1n 0 1510n 0
+ 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1570n 0 1570.1n {vdd} 1590n {vdd} 1590.1n 0 1610n 0
+ 1610.1n {vdd} 1650n {vdd} 1650.1n 0 1670n 0 1670.1n {vdd} 1690n {vdd} 1690.1n 0 1730n 0
+ 1730.1n {vdd} 1750n {vdd} 1750.1n 0 1770n 0 1770.1n {vdd} 1810n {vdd} 1810.1n 0 1830n 0
+ 1830.1n {vdd} 1850n {vdd} 1850.1n 0 1890n 0 1890.1n {vdd} 1910n {vdd} 1910.1n 0 1930n 0
+ 1930.1n {vdd} 1970n {vdd} 1970.1n 0 1990n 0 1990.1n {vdd} 2010n {vdd} 2010.1n 0 2050n 0
+ 2050.1n {vdd} 2070n {vdd} 2070.1n 0 2090n 0 2090.1n {vdd} 2130n {vdd} 2130.1n 0 2150n 0
+ 2150.1n {vdd} 2170n {vdd} 2170.1n 0 2210n 0 2210.1n {vdd} 2230n {vdd} 2230.1n 0 2250n 0
+ 2250.1n {vdd} 2290n {vdd} 2290.1n 0 2310n 0 2310.1n {vdd} 2330n {vdd} 2330.1n 0 2370n 0
+ 2370.1n {vdd} 2390n {vdd} 2390.1n 0 2410n 0 2410.1n {vdd} 2450n {vdd} 2450.1n 0 2470n 0
+ 2470.1n {vdd} 2490n {vdd} 2490.1n 0 2530n 0 2530.1n {vdd} 2550n {vdd} 2550.1n 0 2570n 0
+ 2570.1n {vdd})
RD2 d2_src d2 1k
VD3 d3_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 230n 0 230.1n {vdd} 250n {vdd} 250.1n 0 290n 0
+ 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 370n {vdd} 370.1n 0 390n 0 390.1n {vdd}
+ 410n {vdd} 410.1n 0 450n 0 450.1n {vdd} 470n {vdd} 470.1n 0 490n 0 490.1n {vdd} 530n {vdd} 530.1n 0
+ 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 610n 0 610.1n {vdd} 630n {vdd} 630.1n 0 650n 0 650.1n {vdd}
+ 690n {vdd} 690.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 770n 0 770.1n {vdd} 790n {vdd} 790.1n 0
+ 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 890n {vdd} 890.1n 0 930n 0 930.1n {vdd}
+ 950n {vdd} 950.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd} 1050n {vdd}
+ 1050.1n 0 1090n 0 1090.1n {vdd} 1110n {vdd} 1110.1n 0 1130n 0 1130.1n {vdd} 1170n {vdd} 1170.1n 0
+ 1190n 0 1190.1n {vdd} 1210n {vdd} 1210.1n 0 1250n 0 1250.1n {vdd} 1270n {vdd} 1270.1n 0 1290n 0
+ 1290.1n {vdd} 1330n {vdd} 1330.1n 0 1350n 0 1350.1n {vdd} 1370n {vdd} 1370.1n 0 1410n 0
+ 1410.1n {vdd} 1430n {vdd} 1430.1n 0 1450n 0 1450.1n {vdd} 1490n {vdd} 1490.1n 0 1510n 0
+ 1510.1n {vdd} 1530n {vdd} 1530.1n 0 1570n 0 1570.1n {vdd} 1590n {vdd} 1590.1n 0 1610n 0
+ 1610.1n {vdd} 1650n {vdd} 1650.1n 0 1670n 0 1670.1n {vdd} 1690n {vdd} 1690.1n 0 1730n 0
+ 1730.1n {vdd} 1750n {vdd} 1750.1n 0 1770n 0 1770.1n {vdd} 1810n {vdd} 1810.1n 0 1830n 0
+ 1830.1n {vdd} 1850n {vdd} 1850.1n 0 1890n 0 1890.1n {vdd} 1910n {vdd} 1910.1n 0 1930n 0
+ 1930.1n {vdd} 1970n {vdd} 1970.1n 0 1990n 0 1990.1n {vdd} 2010n {vdd} 2010.1n 0 2050n 0
+ 2050.1n {vdd} 2070n {vdd} 2070.1n 0 2090n 0 2090.1n {vdd} 2130n {vdd} 2130.1n 0 2150n 0
+ 2150.1n {vdd} 2170n {vdd} 2170.1n 0 2210n 0 2210.1n {vdd} 2230n {vdd} 2230.1n 0 2250n 0
+ 2250.1n {vdd} 2290n {vdd} 2290.1n 0 2310n 0 2310.1n {vdd} 2330n {vdd} 2330.1n 0 2370n 0
+ 2370.1n {vdd} 2390n {vdd} 2390.1n 0 2410n 0 2410.1n {vdd} 2450n {vdd} 2450.1n 0 2470n 0
+ 2470.1n {vdd} 2490n {vdd} 2490.1n 0 2530n 0 2530.1n {vdd} 2550n {vdd} 2550.1n 0 2570n 0
+ 2570.1n {vdd})
RD3 d3_src d3 1k

* reltol 3e-3 and a 5 ns step limit halve the run time; on ten cycles at tt and ff_hot they moved
* the p-well excursion by under 0.2 mV and the supply current by under 2%
.option reltol=3e-3

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(flag) v(xmacro.pwtap) v(xmacro.nwtap) i(vdd)
tran 1n 2600n 0 5n
meas tran supply find v(vdd) at=1n

* read-back: each q at 15 ns into its read cycle against the written bit
let errors = 0
let n = 0
while n lt 128
  let phase = floor((n + 128) / 64) - 4 * floor((n + 128) / 256)
  if phase eq 1 or phase eq 3
    let address = n - 64 * floor(n / 64)
    let column = address - 2 * floor(address / 2)
    let row = floor(address / 4) - 2 * floor(address / 8)
    let expected = column + row - 2 * column * row
    if phase eq 3
      let expected = 1 - expected
    end
    let sample = 4e-08 + n * 2e-08 + 15e-9
    let k = 0
    while k lt 4
      let level = -1
      if k eq 0
        meas tran level find v(q0) at=$&sample
      end
      if k eq 1
        meas tran level find v(q1) at=$&sample
      end
      if k eq 2
        meas tran level find v(q2) at=$&sample
      end
      if k eq 3
        meas tran level find v(q3) at=$&sample
      end
      let got = level gt supply / 2
      if level lt -0.5
        let got = -1
      end
      if got ne expected
        let errors = errors + 1
      end
      let k = k + 1
    end
  end
  let n = n + 1
end
print errors

* alarm after the reset
meas tran flag_max max v(flag) from=15n to=2600n
let false_flags = flag_max gt supply / 2
print false_flags

* well excursions from their values before the first access
meas tran pw_start find v(xmacro.pwtap) at=39n
meas tran pw_high max v(xmacro.pwtap) from=40n to=2600n
meas tran pw_low min v(xmacro.pwtap) from=40n to=2600n
meas tran nw_start find v(xmacro.nwtap) at=39n
meas tran nw_high max v(xmacro.nwtap) from=40n to=2600n
meas tran nw_low min v(xmacro.nwtap) from=40n to=2600n
let up = pw_high - pw_start
let down = pw_start - pw_low
let pwell_bounce_mv = 1000 * (up * (up ge down) + down * (down gt up))
let up = nw_high - nw_start
let down = nw_start - nw_low
let nwell_bounce_mv = 1000 * (up * (up ge down) + down * (down gt up))
print pwell_bounce_mv nwell_bounce_mv

* mean supply current over the cycles
meas tran supply_mean avg i(vdd) from=40n to=2600n
let supply_current_ua = -1e6 * supply_mean
print supply_current_ua
rusage all
.endc
.end

