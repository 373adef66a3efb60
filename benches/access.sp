access: read of the far row and column after a read of opposite data elsewhere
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

* power-up state: every cell and output latch holds 0, since a symmetric latch would otherwise
* settle at its metastable point in the operating point

.ic v(xmacro.xarray.xr0.xc0.q)=0 v(xmacro.xarray.xr0.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc1.q)=0 v(xmacro.xarray.xr0.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc2.q)=0 v(xmacro.xarray.xr0.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc3.q)=0 v(xmacro.xarray.xr0.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc4.q)=0 v(xmacro.xarray.xr0.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc5.q)=0 v(xmacro.xarray.xr0.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc6.q)=0 v(xmacro.xarray.xr0.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc7.q)=0 v(xmacro.xarray.xr0.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc8.q)=0 v(xmacro.xarray.xr0.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc9.q)=0 v(xmacro.xarray.xr0.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc10.q)=0 v(xmacro.xarray.xr0.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc11.q)=0 v(xmacro.xarray.xr0.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc12.q)=0 v(xmacro.xarray.xr0.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc13.q)=0 v(xmacro.xarray.xr0.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc14.q)=0 v(xmacro.xarray.xr0.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr0.xc15.q)=0 v(xmacro.xarray.xr0.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc0.q)=0 v(xmacro.xarray.xr1.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc1.q)=0 v(xmacro.xarray.xr1.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc2.q)=0 v(xmacro.xarray.xr1.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc3.q)=0 v(xmacro.xarray.xr1.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc4.q)=0 v(xmacro.xarray.xr1.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc5.q)=0 v(xmacro.xarray.xr1.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc6.q)=0 v(xmacro.xarray.xr1.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc7.q)=0 v(xmacro.xarray.xr1.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc8.q)=0 v(xmacro.xarray.xr1.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc9.q)=0 v(xmacro.xarray.xr1.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc10.q)=0 v(xmacro.xarray.xr1.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc11.q)=0 v(xmacro.xarray.xr1.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc12.q)=0 v(xmacro.xarray.xr1.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc13.q)=0 v(xmacro.xarray.xr1.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc14.q)=0 v(xmacro.xarray.xr1.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr1.xc15.q)=0 v(xmacro.xarray.xr1.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc0.q)=0 v(xmacro.xarray.xr2.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc1.q)=0 v(xmacro.xarray.xr2.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc2.q)=0 v(xmacro.xarray.xr2.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc3.q)=0 v(xmacro.xarray.xr2.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc4.q)=0 v(xmacro.xarray.xr2.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc5.q)=0 v(xmacro.xarray.xr2.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc6.q)=0 v(xmacro.xarray.xr2.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc7.q)=0 v(xmacro.xarray.xr2.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc8.q)=0 v(xmacro.xarray.xr2.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc9.q)=0 v(xmacro.xarray.xr2.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc10.q)=0 v(xmacro.xarray.xr2.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc11.q)=0 v(xmacro.xarray.xr2.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc12.q)=0 v(xmacro.xarray.xr2.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc13.q)=0 v(xmacro.xarray.xr2.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc14.q)=0 v(xmacro.xarray.xr2.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr2.xc15.q)=0 v(xmacro.xarray.xr2.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc0.q)=0 v(xmacro.xarray.xr3.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc1.q)=0 v(xmacro.xarray.xr3.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc2.q)=0 v(xmacro.xarray.xr3.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc3.q)=0 v(xmacro.xarray.xr3.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc4.q)=0 v(xmacro.xarray.xr3.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc5.q)=0 v(xmacro.xarray.xr3.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc6.q)=0 v(xmacro.xarray.xr3.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc7.q)=0 v(xmacro.xarray.xr3.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc8.q)=0 v(xmacro.xarray.xr3.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc9.q)=0 v(xmacro.xarray.xr3.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc10.q)=0 v(xmacro.xarray.xr3.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc11.q)=0 v(xmacro.xarray.xr3.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc12.q)=0 v(xmacro.xarray.xr3.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc13.q)=0 v(xmacro.xarray.xr3.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc14.q)=0 v(xmacro.xarray.xr3.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr3.xc15.q)=0 v(xmacro.xarray.xr3.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc0.q)=0 v(xmacro.xarray.xr4.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc1.q)=0 v(xmacro.xarray.xr4.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc2.q)=0 v(xmacro.xarray.xr4.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc3.q)=0 v(xmacro.xarray.xr4.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc4.q)=0 v(xmacro.xarray.xr4.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc5.q)=0 v(xmacro.xarray.xr4.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc6.q)=0 v(xmacro.xarray.xr4.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc7.q)=0 v(xmacro.xarray.xr4.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc8.q)=0 v(xmacro.xarray.xr4.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc9.q)=0 v(xmacro.xarray.xr4.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc10.q)=0 v(xmacro.xarray.xr4.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc11.q)=0 v(xmacro.xarray.xr4.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc12.q)=0 v(xmacro.xarray.xr4.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc13.q)=0 v(xmacro.xarray.xr4.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc14.q)=0 v(xmacro.xarray.xr4.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr4.xc15.q)=0 v(xmacro.xarray.xr4.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc0.q)=0 v(xmacro.xarray.xr5.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc1.q)=0 v(xmacro.xarray.xr5.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc2.q)=0 v(xmacro.xarray.xr5.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc3.q)=0 v(xmacro.xarray.xr5.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc4.q)=0 v(xmacro.xarray.xr5.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc5.q)=0 v(xmacro.xarray.xr5.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc6.q)=0 v(xmacro.xarray.xr5.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc7.q)=0 v(xmacro.xarray.xr5.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc8.q)=0 v(xmacro.xarray.xr5.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc9.q)=0 v(xmacro.xarray.xr5.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc10.q)=0 v(xmacro.xarray.xr5.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc11.q)=0 v(xmacro.xarray.xr5.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc12.q)=0 v(xmacro.xarray.xr5.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc13.q)=0 v(xmacro.xarray.xr5.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc14.q)=0 v(xmacro.xarray.xr5.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr5.xc15.q)=0 v(xmacro.xarray.xr5.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc0.q)=0 v(xmacro.xarray.xr6.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc1.q)=0 v(xmacro.xarray.xr6.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc2.q)=0 v(xmacro.xarray.xr6.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc3.q)=0 v(xmacro.xarray.xr6.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc4.q)=0 v(xmacro.xarray.xr6.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc5.q)=0 v(xmacro.xarray.xr6.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc6.q)=0 v(xmacro.xarray.xr6.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc7.q)=0 v(xmacro.xarray.xr6.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc8.q)=0 v(xmacro.xarray.xr6.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc9.q)=0 v(xmacro.xarray.xr6.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc10.q)=0 v(xmacro.xarray.xr6.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc11.q)=0 v(xmacro.xarray.xr6.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc12.q)=0 v(xmacro.xarray.xr6.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc13.q)=0 v(xmacro.xarray.xr6.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc14.q)=0 v(xmacro.xarray.xr6.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr6.xc15.q)=0 v(xmacro.xarray.xr6.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc0.q)=0 v(xmacro.xarray.xr7.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc1.q)=0 v(xmacro.xarray.xr7.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc2.q)=0 v(xmacro.xarray.xr7.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc3.q)=0 v(xmacro.xarray.xr7.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc4.q)=0 v(xmacro.xarray.xr7.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc5.q)=0 v(xmacro.xarray.xr7.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc6.q)=0 v(xmacro.xarray.xr7.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc7.q)=0 v(xmacro.xarray.xr7.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc8.q)=0 v(xmacro.xarray.xr7.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc9.q)=0 v(xmacro.xarray.xr7.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc10.q)=0 v(xmacro.xarray.xr7.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc11.q)=0 v(xmacro.xarray.xr7.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc12.q)=0 v(xmacro.xarray.xr7.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc13.q)=0 v(xmacro.xarray.xr7.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc14.q)=0 v(xmacro.xarray.xr7.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr7.xc15.q)=0 v(xmacro.xarray.xr7.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc0.q)=0 v(xmacro.xarray.xr8.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc1.q)=0 v(xmacro.xarray.xr8.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc2.q)=0 v(xmacro.xarray.xr8.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc3.q)=0 v(xmacro.xarray.xr8.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc4.q)=0 v(xmacro.xarray.xr8.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc5.q)=0 v(xmacro.xarray.xr8.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc6.q)=0 v(xmacro.xarray.xr8.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc7.q)=0 v(xmacro.xarray.xr8.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc8.q)=0 v(xmacro.xarray.xr8.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc9.q)=0 v(xmacro.xarray.xr8.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc10.q)=0 v(xmacro.xarray.xr8.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc11.q)=0 v(xmacro.xarray.xr8.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc12.q)=0 v(xmacro.xarray.xr8.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc13.q)=0 v(xmacro.xarray.xr8.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc14.q)=0 v(xmacro.xarray.xr8.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr8.xc15.q)=0 v(xmacro.xarray.xr8.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc0.q)=0 v(xmacro.xarray.xr9.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc1.q)=0 v(xmacro.xarray.xr9.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc2.q)=0 v(xmacro.xarray.xr9.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc3.q)=0 v(xmacro.xarray.xr9.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc4.q)=0 v(xmacro.xarray.xr9.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc5.q)=0 v(xmacro.xarray.xr9.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc6.q)=0 v(xmacro.xarray.xr9.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc7.q)=0 v(xmacro.xarray.xr9.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc8.q)=0 v(xmacro.xarray.xr9.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc9.q)=0 v(xmacro.xarray.xr9.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc10.q)=0 v(xmacro.xarray.xr9.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc11.q)=0 v(xmacro.xarray.xr9.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc12.q)=0 v(xmacro.xarray.xr9.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc13.q)=0 v(xmacro.xarray.xr9.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc14.q)=0 v(xmacro.xarray.xr9.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr9.xc15.q)=0 v(xmacro.xarray.xr9.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc0.q)=0 v(xmacro.xarray.xr10.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc1.q)=0 v(xmacro.xarray.xr10.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc2.q)=0 v(xmacro.xarray.xr10.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc3.q)=0 v(xmacro.xarray.xr10.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc4.q)=0 v(xmacro.xarray.xr10.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc5.q)=0 v(xmacro.xarray.xr10.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc6.q)=0 v(xmacro.xarray.xr10.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc7.q)=0 v(xmacro.xarray.xr10.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc8.q)=0 v(xmacro.xarray.xr10.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc9.q)=0 v(xmacro.xarray.xr10.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc10.q)=0 v(xmacro.xarray.xr10.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc11.q)=0 v(xmacro.xarray.xr10.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc12.q)=0 v(xmacro.xarray.xr10.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc13.q)=0 v(xmacro.xarray.xr10.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc14.q)=0 v(xmacro.xarray.xr10.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr10.xc15.q)=0 v(xmacro.xarray.xr10.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc0.q)=0 v(xmacro.xarray.xr11.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc1.q)=0 v(xmacro.xarray.xr11.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc2.q)=0 v(xmacro.xarray.xr11.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc3.q)=0 v(xmacro.xarray.xr11.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc4.q)=0 v(xmacro.xarray.xr11.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc5.q)=0 v(xmacro.xarray.xr11.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc6.q)=0 v(xmacro.xarray.xr11.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc7.q)=0 v(xmacro.xarray.xr11.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc8.q)=0 v(xmacro.xarray.xr11.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc9.q)=0 v(xmacro.xarray.xr11.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc10.q)=0 v(xmacro.xarray.xr11.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc11.q)=0 v(xmacro.xarray.xr11.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc12.q)=0 v(xmacro.xarray.xr11.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc13.q)=0 v(xmacro.xarray.xr11.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc14.q)=0 v(xmacro.xarray.xr11.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr11.xc15.q)=0 v(xmacro.xarray.xr11.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc0.q)=0 v(xmacro.xarray.xr12.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc1.q)=0 v(xmacro.xarray.xr12.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc2.q)=0 v(xmacro.xarray.xr12.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc3.q)=0 v(xmacro.xarray.xr12.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc4.q)=0 v(xmacro.xarray.xr12.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc5.q)=0 v(xmacro.xarray.xr12.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc6.q)=0 v(xmacro.xarray.xr12.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc7.q)=0 v(xmacro.xarray.xr12.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc8.q)=0 v(xmacro.xarray.xr12.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc9.q)=0 v(xmacro.xarray.xr12.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc10.q)=0 v(xmacro.xarray.xr12.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc11.q)=0 v(xmacro.xarray.xr12.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc12.q)=0 v(xmacro.xarray.xr12.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc13.q)=0 v(xmacro.xarray.xr12.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc14.q)=0 v(xmacro.xarray.xr12.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr12.xc15.q)=0 v(xmacro.xarray.xr12.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc0.q)=0 v(xmacro.xarray.xr13.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc1.q)=0 v(xmacro.xarray.xr13.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc2.q)=0 v(xmacro.xarray.xr13.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc3.q)=0 v(xmacro.xarray.xr13.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc4.q)=0 v(xmacro.xarray.xr13.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc5.q)=0 v(xmacro.xarray.xr13.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc6.q)=0 v(xmacro.xarray.xr13.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc7.q)=0 v(xmacro.xarray.xr13.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc8.q)=0 v(xmacro.xarray.xr13.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc9.q)=0 v(xmacro.xarray.xr13.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc10.q)=0 v(xmacro.xarray.xr13.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc11.q)=0 v(xmacro.xarray.xr13.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc12.q)=0 v(xmacro.xarray.xr13.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc13.q)=0 v(xmacro.xarray.xr13.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc14.q)=0 v(xmacro.xarray.xr13.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr13.xc15.q)=0 v(xmacro.xarray.xr13.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc0.q)=0 v(xmacro.xarray.xr14.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc1.q)=0 v(xmacro.xarray.xr14.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc2.q)=0 v(xmacro.xarray.xr14.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc3.q)=0 v(xmacro.xarray.xr14.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc4.q)=0 v(xmacro.xarray.xr14.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc5.q)=0 v(xmacro.xarray.xr14.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc6.q)=0 v(xmacro.xarray.xr14.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc7.q)=0 v(xmacro.xarray.xr14.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc8.q)=0 v(xmacro.xarray.xr14.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc9.q)=0 v(xmacro.xarray.xr14.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc10.q)=0 v(xmacro.xarray.xr14.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc11.q)=0 v(xmacro.xarray.xr14.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc12.q)=0 v(xmacro.xarray.xr14.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc13.q)=0 v(xmacro.xarray.xr14.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc14.q)=0 v(xmacro.xarray.xr14.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr14.xc15.q)=0 v(xmacro.xarray.xr14.xc15.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc0.q)=0 v(xmacro.xarray.xr15.xc0.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc1.q)=0 v(xmacro.xarray.xr15.xc1.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc2.q)=0 v(xmacro.xarray.xr15.xc2.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc3.q)=0 v(xmacro.xarray.xr15.xc3.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc4.q)=0 v(xmacro.xarray.xr15.xc4.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc5.q)=0 v(xmacro.xarray.xr15.xc5.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc6.q)=0 v(xmacro.xarray.xr15.xc6.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc7.q)=0 v(xmacro.xarray.xr15.xc7.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc8.q)=0 v(xmacro.xarray.xr15.xc8.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc9.q)=0 v(xmacro.xarray.xr15.xc9.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc10.q)=0 v(xmacro.xarray.xr15.xc10.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc11.q)=0 v(xmacro.xarray.xr15.xc11.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc12.q)=0 v(xmacro.xarray.xr15.xc12.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc13.q)=0 v(xmacro.xarray.xr15.xc13.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc14.q)=0 v(xmacro.xarray.xr15.xc14.qb)={vdd}
.ic v(xmacro.xarray.xr15.xc15.q)=0 v(xmacro.xarray.xr15.xc15.qb)={vdd}
.ic v(xmacro.xctrl.ql0)=0
.ic v(xmacro.xctrl.ql1)=0
.ic v(xmacro.xctrl.ql2)=0
.ic v(xmacro.xctrl.ql3)=0

* writes 1010 to address 63 and 0101 to address 0, reads 0 then 63; then again with the data swapped
VA0 a0_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd})
RA0 a0_src a0 1k
VA1 a1_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd})
RA1 a1_src a1 1k
VA2 a2_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd})
RA2 a2_src a2 1k
VA3 a3_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd})
RA3 a3_src a3 1k
VA4 a4_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd})
RA4 a4_src a4 1k
VA5 a5_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 170n 0 170.1n {vdd})
RA5 a5_src a5 1k
VWE we_src 0 PWL(0 {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0)
RWE we_src we 1k
VD0 d0_src 0 PWL(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0)
RD0 d0_src d0 1k
VD1 d1_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0)
RD1 d1_src d1 1k
VD2 d2_src 0 PWL(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0)
RD2 d2_src d2 1k
VD3 d3_src 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0)
RD3 d3_src d3 1k

* KLU: at tt and ff_hot it gave the same figures as the sparse solver in under half the time
.option klu

.control
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(xmacro.bl15) v(xmacro.blb15)
tran 1n 200n 0 2n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* clock edges of the two reads of address 63, and every q after them; a q that never
* crosses keeps its preset of 1 s and fails the figure
meas tran clock3 when v(clk)=$&half rise=4
let out3_0 = 1
meas tran out3_0 when v(q0)=$&half td=$&clock3 cross=1
let delay3_0 = out3_0 - clock3
let out3_1 = 1
meas tran out3_1 when v(q1)=$&half td=$&clock3 cross=1
let delay3_1 = out3_1 - clock3
let out3_2 = 1
meas tran out3_2 when v(q2)=$&half td=$&clock3 cross=1
let delay3_2 = out3_2 - clock3
let out3_3 = 1
meas tran out3_3 when v(q3)=$&half td=$&clock3 cross=1
let delay3_3 = out3_3 - clock3
meas tran clock7 when v(clk)=$&half rise=8
let out7_0 = 1
meas tran out7_0 when v(q0)=$&half td=$&clock7 cross=1
let delay7_0 = out7_0 - clock7
let out7_1 = 1
meas tran out7_1 when v(q1)=$&half td=$&clock7 cross=1
let delay7_1 = out7_1 - clock7
let out7_2 = 1
meas tran out7_2 when v(q2)=$&half td=$&clock7 cross=1
let delay7_2 = out7_2 - clock7
let out7_3 = 1
meas tran out7_3 when v(q3)=$&half td=$&clock7 cross=1
let delay7_3 = out7_3 - clock7

* slowest bit
let slowest = delay3_0
let slowest = slowest * (slowest ge delay3_1) + delay3_1 * (delay3_1 gt slowest)
let slowest = slowest * (slowest ge delay3_2) + delay3_2 * (delay3_2 gt slowest)
let slowest = slowest * (slowest ge delay3_3) + delay3_3 * (delay3_3 gt slowest)
let slowest = slowest * (slowest ge delay7_0) + delay7_0 * (delay7_0 gt slowest)
let slowest = slowest * (slowest ge delay7_1) + delay7_1 * (delay7_1 gt slowest)
let slowest = slowest * (slowest ge delay7_2) + delay7_2 * (delay7_2 gt slowest)
let slowest = slowest * (slowest ge delay7_3) + delay7_3 * (delay7_3 gt slowest)
let read_access_ns = 1e9 * slowest
print read_access_ns

* swing of the bit line that each read of address 63 discharges on column 15
meas tran low3 min v(xmacro.blb15) from=100n to=110n
meas tran low7 min v(xmacro.bl15) from=180n to=190n
let bitline_swing_v = supply - (low3 + low7) / 2
print bitline_swing_v
.endc
.end
