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

VPRESET preset 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
.model preset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e12
SP0x0q xmacro.xarray.xr0.xc0.q 0 preset 0 preset_switch
SP0x0qb xmacro.xarray.xr0.xc0.qb vdd preset 0 preset_switch
SP0x1q xmacro.xarray.xr0.xc1.q 0 preset 0 preset_switch
SP0x1qb xmacro.xarray.xr0.xc1.qb vdd preset 0 preset_switch
SP0x2q xmacro.xarray.xr0.xc2.q 0 preset 0 preset_switch
SP0x2qb xmacro.xarray.xr0.xc2.qb vdd preset 0 preset_switch
SP0x3q xmacro.xarray.xr0.xc3.q 0 preset 0 preset_switch
SP0x3qb xmacro.xarray.xr0.xc3.qb vdd preset 0 preset_switch
SP0x4q xmacro.xarray.xr0.xc4.q 0 preset 0 preset_switch
SP0x4qb xmacro.xarray.xr0.xc4.qb vdd preset 0 preset_switch
SP0x5q xmacro.xarray.xr0.xc5.q 0 preset 0 preset_switch
SP0x5qb xmacro.xarray.xr0.xc5.qb vdd preset 0 preset_switch
SP0x6q xmacro.xarray.xr0.xc6.q 0 preset 0 preset_switch
SP0x6qb xmacro.xarray.xr0.xc6.qb vdd preset 0 preset_switch
SP0x7q xmacro.xarray.xr0.xc7.q 0 preset 0 preset_switch
SP0x7qb xmacro.xarray.xr0.xc7.qb vdd preset 0 preset_switch
SP0x8q xmacro.xarray.xr0.xc8.q 0 preset 0 preset_switch
SP0x8qb xmacro.xarray.xr0.xc8.qb vdd preset 0 preset_switch
SP0x9q xmacro.xarray.xr0.xc9.q 0 preset 0 preset_switch
SP0x9qb xmacro.xarray.xr0.xc9.qb vdd preset 0 preset_switch
SP0x10q xmacro.xarray.xr0.xc10.q 0 preset 0 preset_switch
SP0x10qb xmacro.xarray.xr0.xc10.qb vdd preset 0 preset_switch
SP0x11q xmacro.xarray.xr0.xc11.q 0 preset 0 preset_switch
SP0x11qb xmacro.xarray.xr0.xc11.qb vdd preset 0 preset_switch
SP0x12q xmacro.xarray.xr0.xc12.q 0 preset 0 preset_switch
SP0x12qb xmacro.xarray.xr0.xc12.qb vdd preset 0 preset_switch
SP0x13q xmacro.xarray.xr0.xc13.q 0 preset 0 preset_switch
SP0x13qb xmacro.xarray.xr0.xc13.qb vdd preset 0 preset_switch
SP0x14q xmacro.xarray.xr0.xc14.q 0 preset 0 preset_switch
SP0x14qb xmacro.xarray.xr0.xc14.qb vdd preset 0 preset_switch
SP0x15q xmacro.xarray.xr0.xc15.q 0 preset 0 preset_switch
SP0x15qb xmacro.xarray.xr0.xc15.qb vdd preset 0 preset_switch
SP1x0q xmacro.xarray.xr1.xc0.q 0 preset 0 preset_switch
SP1x0qb xmacro.xarray.xr1.xc0.qb vdd preset 0 preset_switch
SP1x1q xmacro.xarray.xr1.xc1.q 0 preset 0 preset_switch
SP1x1qb xmacro.xarray.xr1.xc1.qb vdd preset 0 preset_switch
SP1x2q xmacro.xarray.xr1.xc2.q 0 preset 0 preset_switch
SP1x2qb xmacro.xarray.xr1.xc2.qb vdd preset 0 preset_switch
SP1x3q xmacro.xarray.xr1.xc3.q 0 preset 0 preset_switch
SP1x3qb xmacro.xarray.xr1.xc3.qb vdd preset 0 preset_switch
SP1x4q xmacro.xarray.xr1.xc4.q 0 preset 0 preset_switch
SP1x4qb xmacro.xarray.xr1.xc4.qb vdd preset 0 preset_switch
SP1x5q xmacro.xarray.xr1.xc5.q 0 preset 0 preset_switch
SP1x5qb xmacro.xarray.xr1.xc5.qb vdd preset 0 preset_switch
SP1x6q xmacro.xarray.xr1.xc6.q 0 preset 0 preset_switch
SP1x6qb xmacro.xarray.xr1.xc6.qb vdd preset 0 preset_switch
SP1x7q xmacro.xarray.xr1.xc7.q 0 preset 0 preset_switch
SP1x7qb xmacro.xarray.xr1.xc7.qb vdd preset 0 preset_switch
SP1x8q xmacro.xarray.xr1.xc8.q 0 preset 0 preset_switch
SP1x8qb xmacro.xarray.xr1.xc8.qb vdd preset 0 preset_switch
SP1x9q xmacro.xarray.xr1.xc9.q 0 preset 0 preset_switch
SP1x9qb xmacro.xarray.xr1.xc9.qb vdd preset 0 preset_switch
SP1x10q xmacro.xarray.xr1.xc10.q 0 preset 0 preset_switch
SP1x10qb xmacro.xarray.xr1.xc10.qb vdd preset 0 preset_switch
SP1x11q xmacro.xarray.xr1.xc11.q 0 preset 0 preset_switch
SP1x11qb xmacro.xarray.xr1.xc11.qb vdd preset 0 preset_switch
SP1x12q xmacro.xarray.xr1.xc12.q 0 preset 0 preset_switch
SP1x12qb xmacro.xarray.xr1.xc12.qb vdd preset 0 preset_switch
SP1x13q xmacro.xarray.xr1.xc13.q 0 preset 0 preset_switch
SP1x13qb xmacro.xarray.xr1.xc13.qb vdd preset 0 preset_switch
SP1x14q xmacro.xarray.xr1.xc14.q 0 preset 0 preset_switch
SP1x14qb xmacro.xarray.xr1.xc14.qb vdd preset 0 preset_switch
SP1x15q xmacro.xarray.xr1.xc15.q 0 preset 0 preset_switch
SP1x15qb xmacro.xarray.xr1.xc15.qb vdd preset 0 preset_switch
SP2x0q xmacro.xarray.xr2.xc0.q 0 preset 0 preset_switch
SP2x0qb xmacro.xarray.xr2.xc0.qb vdd preset 0 preset_switch
SP2x1q xmacro.xarray.xr2.xc1.q 0 preset 0 preset_switch
SP2x1qb xmacro.xarray.xr2.xc1.qb vdd preset 0 preset_switch
SP2x2q xmacro.xarray.xr2.xc2.q 0 preset 0 preset_switch
SP2x2qb xmacro.xarray.xr2.xc2.qb vdd preset 0 preset_switch
SP2x3q xmacro.xarray.xr2.xc3.q 0 preset 0 preset_switch
SP2x3qb xmacro.xarray.xr2.xc3.qb vdd preset 0 preset_switch
SP2x4q xmacro.xarray.xr2.xc4.q 0 preset 0 preset_switch
SP2x4qb xmacro.xarray.xr2.xc4.qb vdd preset 0 preset_switch
SP2x5q xmacro.xarray.xr2.xc5.q 0 preset 0 preset_switch
SP2x5qb xmacro.xarray.xr2.xc5.qb vdd preset 0 preset_switch
SP2x6q xmacro.xarray.xr2.xc6.q 0 preset 0 preset_switch
SP2x6qb xmacro.xarray.xr2.xc6.qb vdd preset 0 preset_switch
SP2x7q xmacro.xarray.xr2.xc7.q 0 preset 0 preset_switch
SP2x7qb xmacro.xarray.xr2.xc7.qb vdd preset 0 preset_switch
SP2x8q xmacro.xarray.xr2.xc8.q 0 preset 0 preset_switch
SP2x8qb xmacro.xarray.xr2.xc8.qb vdd preset 0 preset_switch
SP2x9q xmacro.xarray.xr2.xc9.q 0 preset 0 preset_switch
SP2x9qb xmacro.xarray.xr2.xc9.qb vdd preset 0 preset_switch
SP2x10q xmacro.xarray.xr2.xc10.q 0 preset 0 preset_switch
SP2x10qb xmacro.xarray.xr2.xc10.qb vdd preset 0 preset_switch
SP2x11q xmacro.xarray.xr2.xc11.q 0 preset 0 preset_switch
SP2x11qb xmacro.xarray.xr2.xc11.qb vdd preset 0 preset_switch
SP2x12q xmacro.xarray.xr2.xc12.q 0 preset 0 preset_switch
SP2x12qb xmacro.xarray.xr2.xc12.qb vdd preset 0 preset_switch
SP2x13q xmacro.xarray.xr2.xc13.q 0 preset 0 preset_switch
SP2x13qb xmacro.xarray.xr2.xc13.qb vdd preset 0 preset_switch
SP2x14q xmacro.xarray.xr2.xc14.q 0 preset 0 preset_switch
SP2x14qb xmacro.xarray.xr2.xc14.qb vdd preset 0 preset_switch
SP2x15q xmacro.xarray.xr2.xc15.q 0 preset 0 preset_switch
SP2x15qb xmacro.xarray.xr2.xc15.qb vdd preset 0 preset_switch
SP3x0q xmacro.xarray.xr3.xc0.q 0 preset 0 preset_switch
SP3x0qb xmacro.xarray.xr3.xc0.qb vdd preset 0 preset_switch
SP3x1q xmacro.xarray.xr3.xc1.q 0 preset 0 preset_switch
SP3x1qb xmacro.xarray.xr3.xc1.qb vdd preset 0 preset_switch
SP3x2q xmacro.xarray.xr3.xc2.q 0 preset 0 preset_switch
SP3x2qb xmacro.xarray.xr3.xc2.qb vdd preset 0 preset_switch
SP3x3q xmacro.xarray.xr3.xc3.q 0 preset 0 preset_switch
SP3x3qb xmacro.xarray.xr3.xc3.qb vdd preset 0 preset_switch
SP3x4q xmacro.xarray.xr3.xc4.q 0 preset 0 preset_switch
SP3x4qb xmacro.xarray.xr3.xc4.qb vdd preset 0 preset_switch
SP3x5q xmacro.xarray.xr3.xc5.q 0 preset 0 preset_switch
SP3x5qb xmacro.xarray.xr3.xc5.qb vdd preset 0 preset_switch
SP3x6q xmacro.xarray.xr3.xc6.q 0 preset 0 preset_switch
SP3x6qb xmacro.xarray.xr3.xc6.qb vdd preset 0 preset_switch
SP3x7q xmacro.xarray.xr3.xc7.q 0 preset 0 preset_switch
SP3x7qb xmacro.xarray.xr3.xc7.qb vdd preset 0 preset_switch
SP3x8q xmacro.xarray.xr3.xc8.q 0 preset 0 preset_switch
SP3x8qb xmacro.xarray.xr3.xc8.qb vdd preset 0 preset_switch
SP3x9q xmacro.xarray.xr3.xc9.q 0 preset 0 preset_switch
SP3x9qb xmacro.xarray.xr3.xc9.qb vdd preset 0 preset_switch
SP3x10q xmacro.xarray.xr3.xc10.q 0 preset 0 preset_switch
SP3x10qb xmacro.xarray.xr3.xc10.qb vdd preset 0 preset_switch
SP3x11q xmacro.xarray.xr3.xc11.q 0 preset 0 preset_switch
SP3x11qb xmacro.xarray.xr3.xc11.qb vdd preset 0 preset_switch
SP3x12q xmacro.xarray.xr3.xc12.q 0 preset 0 preset_switch
SP3x12qb xmacro.xarray.xr3.xc12.qb vdd preset 0 preset_switch
SP3x13q xmacro.xarray.xr3.xc13.q 0 preset 0 preset_switch
SP3x13qb xmacro.xarray.xr3.xc13.qb vdd preset 0 preset_switch
SP3x14q xmacro.xarray.xr3.xc14.q 0 preset 0 preset_switch
SP3x14qb xmacro.xarray.xr3.xc14.qb vdd preset 0 preset_switch
SP3x15q xmacro.xarray.xr3.xc15.q 0 preset 0 preset_switch
SP3x15qb xmacro.xarray.xr3.xc15.qb vdd preset 0 preset_switch
SP4x0q xmacro.xarray.xr4.xc0.q 0 preset 0 preset_switch
SP4x0qb xmacro.xarray.xr4.xc0.qb vdd preset 0 preset_switch
SP4x1q xmacro.xarray.xr4.xc1.q 0 preset 0 preset_switch
SP4x1qb xmacro.xarray.xr4.xc1.qb vdd preset 0 preset_switch
SP4x2q xmacro.xarray.xr4.xc2.q 0 preset 0 preset_switch
SP4x2qb xmacro.xarray.xr4.xc2.qb vdd preset 0 preset_switch
SP4x3q xmacro.xarray.xr4.xc3.q 0 preset 0 preset_switch
SP4x3qb xmacro.xarray.xr4.xc3.qb vdd preset 0 preset_switch
SP4x4q xmacro.xarray.xr4.xc4.q 0 preset 0 preset_switch
SP4x4qb xmacro.xarray.xr4.xc4.qb vdd preset 0 preset_switch
SP4x5q xmacro.xarray.xr4.xc5.q 0 preset 0 preset_switch
SP4x5qb xmacro.xarray.xr4.xc5.qb vdd preset 0 preset_switch
SP4x6q xmacro.xarray.xr4.xc6.q 0 preset 0 preset_switch
SP4x6qb xmacro.xarray.xr4.xc6.qb vdd preset 0 preset_switch
SP4x7q xmacro.xarray.xr4.xc7.q 0 preset 0 preset_switch
SP4x7qb xmacro.xarray.xr4.xc7.qb vdd preset 0 preset_switch
SP4x8q xmacro.xarray.xr4.xc8.q 0 preset 0 preset_switch
SP4x8qb xmacro.xarray.xr4.xc8.qb vdd preset 0 preset_switch
SP4x9q xmacro.xarray.xr4.xc9.q 0 preset 0 preset_switch
SP4x9qb xmacro.xarray.xr4.xc9.qb vdd preset 0 preset_switch
SP4x10q xmacro.xarray.xr4.xc10.q 0 preset 0 preset_switch
SP4x10qb xmacro.xarray.xr4.xc10.qb vdd preset 0 preset_switch
SP4x11q xmacro.xarray.xr4.xc11.q 0 preset 0 preset_switch
SP4x11qb xmacro.xarray.xr4.xc11.qb vdd preset 0 preset_switch
SP4x12q xmacro.xarray.xr4.xc12.q 0 preset 0 preset_switch
SP4x12qb xmacro.xarray.xr4.xc12.qb vdd preset 0 preset_switch
SP4x13q xmacro.xarray.xr4.xc13.q 0 preset 0 preset_switch
SP4x13qb xmacro.xarray.xr4.xc13.qb vdd preset 0 preset_switch
SP4x14q xmacro.xarray.xr4.xc14.q 0 preset 0 preset_switch
SP4x14qb xmacro.xarray.xr4.xc14.qb vdd preset 0 preset_switch
SP4x15q xmacro.xarray.xr4.xc15.q 0 preset 0 preset_switch
SP4x15qb xmacro.xarray.xr4.xc15.qb vdd preset 0 preset_switch
SP5x0q xmacro.xarray.xr5.xc0.q 0 preset 0 preset_switch
SP5x0qb xmacro.xarray.xr5.xc0.qb vdd preset 0 preset_switch
SP5x1q xmacro.xarray.xr5.xc1.q 0 preset 0 preset_switch
SP5x1qb xmacro.xarray.xr5.xc1.qb vdd preset 0 preset_switch
SP5x2q xmacro.xarray.xr5.xc2.q 0 preset 0 preset_switch
SP5x2qb xmacro.xarray.xr5.xc2.qb vdd preset 0 preset_switch
SP5x3q xmacro.xarray.xr5.xc3.q 0 preset 0 preset_switch
SP5x3qb xmacro.xarray.xr5.xc3.qb vdd preset 0 preset_switch
SP5x4q xmacro.xarray.xr5.xc4.q 0 preset 0 preset_switch
SP5x4qb xmacro.xarray.xr5.xc4.qb vdd preset 0 preset_switch
SP5x5q xmacro.xarray.xr5.xc5.q 0 preset 0 preset_switch
SP5x5qb xmacro.xarray.xr5.xc5.qb vdd preset 0 preset_switch
SP5x6q xmacro.xarray.xr5.xc6.q 0 preset 0 preset_switch
SP5x6qb xmacro.xarray.xr5.xc6.qb vdd preset 0 preset_switch
SP5x7q xmacro.xarray.xr5.xc7.q 0 preset 0 preset_switch
SP5x7qb xmacro.xarray.xr5.xc7.qb vdd preset 0 preset_switch
SP5x8q xmacro.xarray.xr5.xc8.q 0 preset 0 preset_switch
SP5x8qb xmacro.xarray.xr5.xc8.qb vdd preset 0 preset_switch
SP5x9q xmacro.xarray.xr5.xc9.q 0 preset 0 preset_switch
SP5x9qb xmacro.xarray.xr5.xc9.qb vdd preset 0 preset_switch
SP5x10q xmacro.xarray.xr5.xc10.q 0 preset 0 preset_switch
SP5x10qb xmacro.xarray.xr5.xc10.qb vdd preset 0 preset_switch
SP5x11q xmacro.xarray.xr5.xc11.q 0 preset 0 preset_switch
SP5x11qb xmacro.xarray.xr5.xc11.qb vdd preset 0 preset_switch
SP5x12q xmacro.xarray.xr5.xc12.q 0 preset 0 preset_switch
SP5x12qb xmacro.xarray.xr5.xc12.qb vdd preset 0 preset_switch
SP5x13q xmacro.xarray.xr5.xc13.q 0 preset 0 preset_switch
SP5x13qb xmacro.xarray.xr5.xc13.qb vdd preset 0 preset_switch
SP5x14q xmacro.xarray.xr5.xc14.q 0 preset 0 preset_switch
SP5x14qb xmacro.xarray.xr5.xc14.qb vdd preset 0 preset_switch
SP5x15q xmacro.xarray.xr5.xc15.q 0 preset 0 preset_switch
SP5x15qb xmacro.xarray.xr5.xc15.qb vdd preset 0 preset_switch
SP6x0q xmacro.xarray.xr6.xc0.q 0 preset 0 preset_switch
SP6x0qb xmacro.xarray.xr6.xc0.qb vdd preset 0 preset_switch
SP6x1q xmacro.xarray.xr6.xc1.q 0 preset 0 preset_switch
SP6x1qb xmacro.xarray.xr6.xc1.qb vdd preset 0 preset_switch
SP6x2q xmacro.xarray.xr6.xc2.q 0 preset 0 preset_switch
SP6x2qb xmacro.xarray.xr6.xc2.qb vdd preset 0 preset_switch
SP6x3q xmacro.xarray.xr6.xc3.q 0 preset 0 preset_switch
SP6x3qb xmacro.xarray.xr6.xc3.qb vdd preset 0 preset_switch
SP6x4q xmacro.xarray.xr6.xc4.q 0 preset 0 preset_switch
SP6x4qb xmacro.xarray.xr6.xc4.qb vdd preset 0 preset_switch
SP6x5q xmacro.xarray.xr6.xc5.q 0 preset 0 preset_switch
SP6x5qb xmacro.xarray.xr6.xc5.qb vdd preset 0 preset_switch
SP6x6q xmacro.xarray.xr6.xc6.q 0 preset 0 preset_switch
SP6x6qb xmacro.xarray.xr6.xc6.qb vdd preset 0 preset_switch
SP6x7q xmacro.xarray.xr6.xc7.q 0 preset 0 preset_switch
SP6x7qb xmacro.xarray.xr6.xc7.qb vdd preset 0 preset_switch
SP6x8q xmacro.xarray.xr6.xc8.q 0 preset 0 preset_switch
SP6x8qb xmacro.xarray.xr6.xc8.qb vdd preset 0 preset_switch
SP6x9q xmacro.xarray.xr6.xc9.q 0 preset 0 preset_switch
SP6x9qb xmacro.xarray.xr6.xc9.qb vdd preset 0 preset_switch
SP6x10q xmacro.xarray.xr6.xc10.q 0 preset 0 preset_switch
SP6x10qb xmacro.xarray.xr6.xc10.qb vdd preset 0 preset_switch
SP6x11q xmacro.xarray.xr6.xc11.q 0 preset 0 preset_switch
SP6x11qb xmacro.xarray.xr6.xc11.qb vdd preset 0 preset_switch
SP6x12q xmacro.xarray.xr6.xc12.q 0 preset 0 preset_switch
SP6x12qb xmacro.xarray.xr6.xc12.qb vdd preset 0 preset_switch
SP6x13q xmacro.xarray.xr6.xc13.q 0 preset 0 preset_switch
SP6x13qb xmacro.xarray.xr6.xc13.qb vdd preset 0 preset_switch
SP6x14q xmacro.xarray.xr6.xc14.q 0 preset 0 preset_switch
SP6x14qb xmacro.xarray.xr6.xc14.qb vdd preset 0 preset_switch
SP6x15q xmacro.xarray.xr6.xc15.q 0 preset 0 preset_switch
SP6x15qb xmacro.xarray.xr6.xc15.qb vdd preset 0 preset_switch
SP7x0q xmacro.xarray.xr7.xc0.q 0 preset 0 preset_switch
SP7x0qb xmacro.xarray.xr7.xc0.qb vdd preset 0 preset_switch
SP7x1q xmacro.xarray.xr7.xc1.q 0 preset 0 preset_switch
SP7x1qb xmacro.xarray.xr7.xc1.qb vdd preset 0 preset_switch
SP7x2q xmacro.xarray.xr7.xc2.q 0 preset 0 preset_switch
SP7x2qb xmacro.xarray.xr7.xc2.qb vdd preset 0 preset_switch
SP7x3q xmacro.xarray.xr7.xc3.q 0 preset 0 preset_switch
SP7x3qb xmacro.xarray.xr7.xc3.qb vdd preset 0 preset_switch
SP7x4q xmacro.xarray.xr7.xc4.q 0 preset 0 preset_switch
SP7x4qb xmacro.xarray.xr7.xc4.qb vdd preset 0 preset_switch
SP7x5q xmacro.xarray.xr7.xc5.q 0 preset 0 preset_switch
SP7x5qb xmacro.xarray.xr7.xc5.qb vdd preset 0 preset_switch
SP7x6q xmacro.xarray.xr7.xc6.q 0 preset 0 preset_switch
SP7x6qb xmacro.xarray.xr7.xc6.qb vdd preset 0 preset_switch
SP7x7q xmacro.xarray.xr7.xc7.q 0 preset 0 preset_switch
SP7x7qb xmacro.xarray.xr7.xc7.qb vdd preset 0 preset_switch
SP7x8q xmacro.xarray.xr7.xc8.q 0 preset 0 preset_switch
SP7x8qb xmacro.xarray.xr7.xc8.qb vdd preset 0 preset_switch
SP7x9q xmacro.xarray.xr7.xc9.q 0 preset 0 preset_switch
SP7x9qb xmacro.xarray.xr7.xc9.qb vdd preset 0 preset_switch
SP7x10q xmacro.xarray.xr7.xc10.q 0 preset 0 preset_switch
SP7x10qb xmacro.xarray.xr7.xc10.qb vdd preset 0 preset_switch
SP7x11q xmacro.xarray.xr7.xc11.q 0 preset 0 preset_switch
SP7x11qb xmacro.xarray.xr7.xc11.qb vdd preset 0 preset_switch
SP7x12q xmacro.xarray.xr7.xc12.q 0 preset 0 preset_switch
SP7x12qb xmacro.xarray.xr7.xc12.qb vdd preset 0 preset_switch
SP7x13q xmacro.xarray.xr7.xc13.q 0 preset 0 preset_switch
SP7x13qb xmacro.xarray.xr7.xc13.qb vdd preset 0 preset_switch
SP7x14q xmacro.xarray.xr7.xc14.q 0 preset 0 preset_switch
SP7x14qb xmacro.xarray.xr7.xc14.qb vdd preset 0 preset_switch
SP7x15q xmacro.xarray.xr7.xc15.q 0 preset 0 preset_switch
SP7x15qb xmacro.xarray.xr7.xc15.qb vdd preset 0 preset_switch
SP8x0q xmacro.xarray.xr8.xc0.q 0 preset 0 preset_switch
SP8x0qb xmacro.xarray.xr8.xc0.qb vdd preset 0 preset_switch
SP8x1q xmacro.xarray.xr8.xc1.q 0 preset 0 preset_switch
SP8x1qb xmacro.xarray.xr8.xc1.qb vdd preset 0 preset_switch
SP8x2q xmacro.xarray.xr8.xc2.q 0 preset 0 preset_switch
SP8x2qb xmacro.xarray.xr8.xc2.qb vdd preset 0 preset_switch
SP8x3q xmacro.xarray.xr8.xc3.q 0 preset 0 preset_switch
SP8x3qb xmacro.xarray.xr8.xc3.qb vdd preset 0 preset_switch
SP8x4q xmacro.xarray.xr8.xc4.q 0 preset 0 preset_switch
SP8x4qb xmacro.xarray.xr8.xc4.qb vdd preset 0 preset_switch
SP8x5q xmacro.xarray.xr8.xc5.q 0 preset 0 preset_switch
SP8x5qb xmacro.xarray.xr8.xc5.qb vdd preset 0 preset_switch
SP8x6q xmacro.xarray.xr8.xc6.q 0 preset 0 preset_switch
SP8x6qb xmacro.xarray.xr8.xc6.qb vdd preset 0 preset_switch
SP8x7q xmacro.xarray.xr8.xc7.q 0 preset 0 preset_switch
SP8x7qb xmacro.xarray.xr8.xc7.qb vdd preset 0 preset_switch
SP8x8q xmacro.xarray.xr8.xc8.q 0 preset 0 preset_switch
SP8x8qb xmacro.xarray.xr8.xc8.qb vdd preset 0 preset_switch
SP8x9q xmacro.xarray.xr8.xc9.q 0 preset 0 preset_switch
SP8x9qb xmacro.xarray.xr8.xc9.qb vdd preset 0 preset_switch
SP8x10q xmacro.xarray.xr8.xc10.q 0 preset 0 preset_switch
SP8x10qb xmacro.xarray.xr8.xc10.qb vdd preset 0 preset_switch
SP8x11q xmacro.xarray.xr8.xc11.q 0 preset 0 preset_switch
SP8x11qb xmacro.xarray.xr8.xc11.qb vdd preset 0 preset_switch
SP8x12q xmacro.xarray.xr8.xc12.q 0 preset 0 preset_switch
SP8x12qb xmacro.xarray.xr8.xc12.qb vdd preset 0 preset_switch
SP8x13q xmacro.xarray.xr8.xc13.q 0 preset 0 preset_switch
SP8x13qb xmacro.xarray.xr8.xc13.qb vdd preset 0 preset_switch
SP8x14q xmacro.xarray.xr8.xc14.q 0 preset 0 preset_switch
SP8x14qb xmacro.xarray.xr8.xc14.qb vdd preset 0 preset_switch
SP8x15q xmacro.xarray.xr8.xc15.q 0 preset 0 preset_switch
SP8x15qb xmacro.xarray.xr8.xc15.qb vdd preset 0 preset_switch
SP9x0q xmacro.xarray.xr9.xc0.q 0 preset 0 preset_switch
SP9x0qb xmacro.xarray.xr9.xc0.qb vdd preset 0 preset_switch
SP9x1q xmacro.xarray.xr9.xc1.q 0 preset 0 preset_switch
SP9x1qb xmacro.xarray.xr9.xc1.qb vdd preset 0 preset_switch
SP9x2q xmacro.xarray.xr9.xc2.q 0 preset 0 preset_switch
SP9x2qb xmacro.xarray.xr9.xc2.qb vdd preset 0 preset_switch
SP9x3q xmacro.xarray.xr9.xc3.q 0 preset 0 preset_switch
SP9x3qb xmacro.xarray.xr9.xc3.qb vdd preset 0 preset_switch
SP9x4q xmacro.xarray.xr9.xc4.q 0 preset 0 preset_switch
SP9x4qb xmacro.xarray.xr9.xc4.qb vdd preset 0 preset_switch
SP9x5q xmacro.xarray.xr9.xc5.q 0 preset 0 preset_switch
SP9x5qb xmacro.xarray.xr9.xc5.qb vdd preset 0 preset_switch
SP9x6q xmacro.xarray.xr9.xc6.q 0 preset 0 preset_switch
SP9x6qb xmacro.xarray.xr9.xc6.qb vdd preset 0 preset_switch
SP9x7q xmacro.xarray.xr9.xc7.q 0 preset 0 preset_switch
SP9x7qb xmacro.xarray.xr9.xc7.qb vdd preset 0 preset_switch
SP9x8q xmacro.xarray.xr9.xc8.q 0 preset 0 preset_switch
SP9x8qb xmacro.xarray.xr9.xc8.qb vdd preset 0 preset_switch
SP9x9q xmacro.xarray.xr9.xc9.q 0 preset 0 preset_switch
SP9x9qb xmacro.xarray.xr9.xc9.qb vdd preset 0 preset_switch
SP9x10q xmacro.xarray.xr9.xc10.q 0 preset 0 preset_switch
SP9x10qb xmacro.xarray.xr9.xc10.qb vdd preset 0 preset_switch
SP9x11q xmacro.xarray.xr9.xc11.q 0 preset 0 preset_switch
SP9x11qb xmacro.xarray.xr9.xc11.qb vdd preset 0 preset_switch
SP9x12q xmacro.xarray.xr9.xc12.q 0 preset 0 preset_switch
SP9x12qb xmacro.xarray.xr9.xc12.qb vdd preset 0 preset_switch
SP9x13q xmacro.xarray.xr9.xc13.q 0 preset 0 preset_switch
SP9x13qb xmacro.xarray.xr9.xc13.qb vdd preset 0 preset_switch
SP9x14q xmacro.xarray.xr9.xc14.q 0 preset 0 preset_switch
SP9x14qb xmacro.xarray.xr9.xc14.qb vdd preset 0 preset_switch
SP9x15q xmacro.xarray.xr9.xc15.q 0 preset 0 preset_switch
SP9x15qb xmacro.xarray.xr9.xc15.qb vdd preset 0 preset_switch
SP10x0q xmacro.xarray.xr10.xc0.q 0 preset 0 preset_switch
SP10x0qb xmacro.xarray.xr10.xc0.qb vdd preset 0 preset_switch
SP10x1q xmacro.xarray.xr10.xc1.q 0 preset 0 preset_switch
SP10x1qb xmacro.xarray.xr10.xc1.qb vdd preset 0 preset_switch
SP10x2q xmacro.xarray.xr10.xc2.q 0 preset 0 preset_switch
SP10x2qb xmacro.xarray.xr10.xc2.qb vdd preset 0 preset_switch
SP10x3q xmacro.xarray.xr10.xc3.q 0 preset 0 preset_switch
SP10x3qb xmacro.xarray.xr10.xc3.qb vdd preset 0 preset_switch
SP10x4q xmacro.xarray.xr10.xc4.q 0 preset 0 preset_switch
SP10x4qb xmacro.xarray.xr10.xc4.qb vdd preset 0 preset_switch
SP10x5q xmacro.xarray.xr10.xc5.q 0 preset 0 preset_switch
SP10x5qb xmacro.xarray.xr10.xc5.qb vdd preset 0 preset_switch
SP10x6q xmacro.xarray.xr10.xc6.q 0 preset 0 preset_switch
SP10x6qb xmacro.xarray.xr10.xc6.qb vdd preset 0 preset_switch
SP10x7q xmacro.xarray.xr10.xc7.q 0 preset 0 preset_switch
SP10x7qb xmacro.xarray.xr10.xc7.qb vdd preset 0 preset_switch
SP10x8q xmacro.xarray.xr10.xc8.q 0 preset 0 preset_switch
SP10x8qb xmacro.xarray.xr10.xc8.qb vdd preset 0 preset_switch
SP10x9q xmacro.xarray.xr10.xc9.q 0 preset 0 preset_switch
SP10x9qb xmacro.xarray.xr10.xc9.qb vdd preset 0 preset_switch
SP10x10q xmacro.xarray.xr10.xc10.q 0 preset 0 preset_switch
SP10x10qb xmacro.xarray.xr10.xc10.qb vdd preset 0 preset_switch
SP10x11q xmacro.xarray.xr10.xc11.q 0 preset 0 preset_switch
SP10x11qb xmacro.xarray.xr10.xc11.qb vdd preset 0 preset_switch
SP10x12q xmacro.xarray.xr10.xc12.q 0 preset 0 preset_switch
SP10x12qb xmacro.xarray.xr10.xc12.qb vdd preset 0 preset_switch
SP10x13q xmacro.xarray.xr10.xc13.q 0 preset 0 preset_switch
SP10x13qb xmacro.xarray.xr10.xc13.qb vdd preset 0 preset_switch
SP10x14q xmacro.xarray.xr10.xc14.q 0 preset 0 preset_switch
SP10x14qb xmacro.xarray.xr10.xc14.qb vdd preset 0 preset_switch
SP10x15q xmacro.xarray.xr10.xc15.q 0 preset 0 preset_switch
SP10x15qb xmacro.xarray.xr10.xc15.qb vdd preset 0 preset_switch
SP11x0q xmacro.xarray.xr11.xc0.q 0 preset 0 preset_switch
SP11x0qb xmacro.xarray.xr11.xc0.qb vdd preset 0 preset_switch
SP11x1q xmacro.xarray.xr11.xc1.q 0 preset 0 preset_switch
SP11x1qb xmacro.xarray.xr11.xc1.qb vdd preset 0 preset_switch
SP11x2q xmacro.xarray.xr11.xc2.q 0 preset 0 preset_switch
SP11x2qb xmacro.xarray.xr11.xc2.qb vdd preset 0 preset_switch
SP11x3q xmacro.xarray.xr11.xc3.q 0 preset 0 preset_switch
SP11x3qb xmacro.xarray.xr11.xc3.qb vdd preset 0 preset_switch
SP11x4q xmacro.xarray.xr11.xc4.q 0 preset 0 preset_switch
SP11x4qb xmacro.xarray.xr11.xc4.qb vdd preset 0 preset_switch
SP11x5q xmacro.xarray.xr11.xc5.q 0 preset 0 preset_switch
SP11x5qb xmacro.xarray.xr11.xc5.qb vdd preset 0 preset_switch
SP11x6q xmacro.xarray.xr11.xc6.q 0 preset 0 preset_switch
SP11x6qb xmacro.xarray.xr11.xc6.qb vdd preset 0 preset_switch
SP11x7q xmacro.xarray.xr11.xc7.q 0 preset 0 preset_switch
SP11x7qb xmacro.xarray.xr11.xc7.qb vdd preset 0 preset_switch
SP11x8q xmacro.xarray.xr11.xc8.q 0 preset 0 preset_switch
SP11x8qb xmacro.xarray.xr11.xc8.qb vdd preset 0 preset_switch
SP11x9q xmacro.xarray.xr11.xc9.q 0 preset 0 preset_switch
SP11x9qb xmacro.xarray.xr11.xc9.qb vdd preset 0 preset_switch
SP11x10q xmacro.xarray.xr11.xc10.q 0 preset 0 preset_switch
SP11x10qb xmacro.xarray.xr11.xc10.qb vdd preset 0 preset_switch
SP11x11q xmacro.xarray.xr11.xc11.q 0 preset 0 preset_switch
SP11x11qb xmacro.xarray.xr11.xc11.qb vdd preset 0 preset_switch
SP11x12q xmacro.xarray.xr11.xc12.q 0 preset 0 preset_switch
SP11x12qb xmacro.xarray.xr11.xc12.qb vdd preset 0 preset_switch
SP11x13q xmacro.xarray.xr11.xc13.q 0 preset 0 preset_switch
SP11x13qb xmacro.xarray.xr11.xc13.qb vdd preset 0 preset_switch
SP11x14q xmacro.xarray.xr11.xc14.q 0 preset 0 preset_switch
SP11x14qb xmacro.xarray.xr11.xc14.qb vdd preset 0 preset_switch
SP11x15q xmacro.xarray.xr11.xc15.q 0 preset 0 preset_switch
SP11x15qb xmacro.xarray.xr11.xc15.qb vdd preset 0 preset_switch
SP12x0q xmacro.xarray.xr12.xc0.q 0 preset 0 preset_switch
SP12x0qb xmacro.xarray.xr12.xc0.qb vdd preset 0 preset_switch
SP12x1q xmacro.xarray.xr12.xc1.q 0 preset 0 preset_switch
SP12x1qb xmacro.xarray.xr12.xc1.qb vdd preset 0 preset_switch
SP12x2q xmacro.xarray.xr12.xc2.q 0 preset 0 preset_switch
SP12x2qb xmacro.xarray.xr12.xc2.qb vdd preset 0 preset_switch
SP12x3q xmacro.xarray.xr12.xc3.q 0 preset 0 preset_switch
SP12x3qb xmacro.xarray.xr12.xc3.qb vdd preset 0 preset_switch
SP12x4q xmacro.xarray.xr12.xc4.q 0 preset 0 preset_switch
SP12x4qb xmacro.xarray.xr12.xc4.qb vdd preset 0 preset_switch
SP12x5q xmacro.xarray.xr12.xc5.q 0 preset 0 preset_switch
SP12x5qb xmacro.xarray.xr12.xc5.qb vdd preset 0 preset_switch
SP12x6q xmacro.xarray.xr12.xc6.q 0 preset 0 preset_switch
SP12x6qb xmacro.xarray.xr12.xc6.qb vdd preset 0 preset_switch
SP12x7q xmacro.xarray.xr12.xc7.q 0 preset 0 preset_switch
SP12x7qb xmacro.xarray.xr12.xc7.qb vdd preset 0 preset_switch
SP12x8q xmacro.xarray.xr12.xc8.q 0 preset 0 preset_switch
SP12x8qb xmacro.xarray.xr12.xc8.qb vdd preset 0 preset_switch
SP12x9q xmacro.xarray.xr12.xc9.q 0 preset 0 preset_switch
SP12x9qb xmacro.xarray.xr12.xc9.qb vdd preset 0 preset_switch
SP12x10q xmacro.xarray.xr12.xc10.q 0 preset 0 preset_switch
SP12x10qb xmacro.xarray.xr12.xc10.qb vdd preset 0 preset_switch
SP12x11q xmacro.xarray.xr12.xc11.q 0 preset 0 preset_switch
SP12x11qb xmacro.xarray.xr12.xc11.qb vdd preset 0 preset_switch
SP12x12q xmacro.xarray.xr12.xc12.q 0 preset 0 preset_switch
SP12x12qb xmacro.xarray.xr12.xc12.qb vdd preset 0 preset_switch
SP12x13q xmacro.xarray.xr12.xc13.q 0 preset 0 preset_switch
SP12x13qb xmacro.xarray.xr12.xc13.qb vdd preset 0 preset_switch
SP12x14q xmacro.xarray.xr12.xc14.q 0 preset 0 preset_switch
SP12x14qb xmacro.xarray.xr12.xc14.qb vdd preset 0 preset_switch
SP12x15q xmacro.xarray.xr12.xc15.q 0 preset 0 preset_switch
SP12x15qb xmacro.xarray.xr12.xc15.qb vdd preset 0 preset_switch
SP13x0q xmacro.xarray.xr13.xc0.q 0 preset 0 preset_switch
SP13x0qb xmacro.xarray.xr13.xc0.qb vdd preset 0 preset_switch
SP13x1q xmacro.xarray.xr13.xc1.q 0 preset 0 preset_switch
SP13x1qb xmacro.xarray.xr13.xc1.qb vdd preset 0 preset_switch
SP13x2q xmacro.xarray.xr13.xc2.q 0 preset 0 preset_switch
SP13x2qb xmacro.xarray.xr13.xc2.qb vdd preset 0 preset_switch
SP13x3q xmacro.xarray.xr13.xc3.q 0 preset 0 preset_switch
SP13x3qb xmacro.xarray.xr13.xc3.qb vdd preset 0 preset_switch
SP13x4q xmacro.xarray.xr13.xc4.q 0 preset 0 preset_switch
SP13x4qb xmacro.xarray.xr13.xc4.qb vdd preset 0 preset_switch
SP13x5q xmacro.xarray.xr13.xc5.q 0 preset 0 preset_switch
SP13x5qb xmacro.xarray.xr13.xc5.qb vdd preset 0 preset_switch
SP13x6q xmacro.xarray.xr13.xc6.q 0 preset 0 preset_switch
SP13x6qb xmacro.xarray.xr13.xc6.qb vdd preset 0 preset_switch
SP13x7q xmacro.xarray.xr13.xc7.q 0 preset 0 preset_switch
SP13x7qb xmacro.xarray.xr13.xc7.qb vdd preset 0 preset_switch
SP13x8q xmacro.xarray.xr13.xc8.q 0 preset 0 preset_switch
SP13x8qb xmacro.xarray.xr13.xc8.qb vdd preset 0 preset_switch
SP13x9q xmacro.xarray.xr13.xc9.q 0 preset 0 preset_switch
SP13x9qb xmacro.xarray.xr13.xc9.qb vdd preset 0 preset_switch
SP13x10q xmacro.xarray.xr13.xc10.q 0 preset 0 preset_switch
SP13x10qb xmacro.xarray.xr13.xc10.qb vdd preset 0 preset_switch
SP13x11q xmacro.xarray.xr13.xc11.q 0 preset 0 preset_switch
SP13x11qb xmacro.xarray.xr13.xc11.qb vdd preset 0 preset_switch
SP13x12q xmacro.xarray.xr13.xc12.q 0 preset 0 preset_switch
SP13x12qb xmacro.xarray.xr13.xc12.qb vdd preset 0 preset_switch
SP13x13q xmacro.xarray.xr13.xc13.q 0 preset 0 preset_switch
SP13x13qb xmacro.xarray.xr13.xc13.qb vdd preset 0 preset_switch
SP13x14q xmacro.xarray.xr13.xc14.q 0 preset 0 preset_switch
SP13x14qb xmacro.xarray.xr13.xc14.qb vdd preset 0 preset_switch
SP13x15q xmacro.xarray.xr13.xc15.q 0 preset 0 preset_switch
SP13x15qb xmacro.xarray.xr13.xc15.qb vdd preset 0 preset_switch
SP14x0q xmacro.xarray.xr14.xc0.q 0 preset 0 preset_switch
SP14x0qb xmacro.xarray.xr14.xc0.qb vdd preset 0 preset_switch
SP14x1q xmacro.xarray.xr14.xc1.q 0 preset 0 preset_switch
SP14x1qb xmacro.xarray.xr14.xc1.qb vdd preset 0 preset_switch
SP14x2q xmacro.xarray.xr14.xc2.q 0 preset 0 preset_switch
SP14x2qb xmacro.xarray.xr14.xc2.qb vdd preset 0 preset_switch
SP14x3q xmacro.xarray.xr14.xc3.q 0 preset 0 preset_switch
SP14x3qb xmacro.xarray.xr14.xc3.qb vdd preset 0 preset_switch
SP14x4q xmacro.xarray.xr14.xc4.q 0 preset 0 preset_switch
SP14x4qb xmacro.xarray.xr14.xc4.qb vdd preset 0 preset_switch
SP14x5q xmacro.xarray.xr14.xc5.q 0 preset 0 preset_switch
SP14x5qb xmacro.xarray.xr14.xc5.qb vdd preset 0 preset_switch
SP14x6q xmacro.xarray.xr14.xc6.q 0 preset 0 preset_switch
SP14x6qb xmacro.xarray.xr14.xc6.qb vdd preset 0 preset_switch
SP14x7q xmacro.xarray.xr14.xc7.q 0 preset 0 preset_switch
SP14x7qb xmacro.xarray.xr14.xc7.qb vdd preset 0 preset_switch
SP14x8q xmacro.xarray.xr14.xc8.q 0 preset 0 preset_switch
SP14x8qb xmacro.xarray.xr14.xc8.qb vdd preset 0 preset_switch
SP14x9q xmacro.xarray.xr14.xc9.q 0 preset 0 preset_switch
SP14x9qb xmacro.xarray.xr14.xc9.qb vdd preset 0 preset_switch
SP14x10q xmacro.xarray.xr14.xc10.q 0 preset 0 preset_switch
SP14x10qb xmacro.xarray.xr14.xc10.qb vdd preset 0 preset_switch
SP14x11q xmacro.xarray.xr14.xc11.q 0 preset 0 preset_switch
SP14x11qb xmacro.xarray.xr14.xc11.qb vdd preset 0 preset_switch
SP14x12q xmacro.xarray.xr14.xc12.q 0 preset 0 preset_switch
SP14x12qb xmacro.xarray.xr14.xc12.qb vdd preset 0 preset_switch
SP14x13q xmacro.xarray.xr14.xc13.q 0 preset 0 preset_switch
SP14x13qb xmacro.xarray.xr14.xc13.qb vdd preset 0 preset_switch
SP14x14q xmacro.xarray.xr14.xc14.q 0 preset 0 preset_switch
SP14x14qb xmacro.xarray.xr14.xc14.qb vdd preset 0 preset_switch
SP14x15q xmacro.xarray.xr14.xc15.q 0 preset 0 preset_switch
SP14x15qb xmacro.xarray.xr14.xc15.qb vdd preset 0 preset_switch
SP15x0q xmacro.xarray.xr15.xc0.q 0 preset 0 preset_switch
SP15x0qb xmacro.xarray.xr15.xc0.qb vdd preset 0 preset_switch
SP15x1q xmacro.xarray.xr15.xc1.q 0 preset 0 preset_switch
SP15x1qb xmacro.xarray.xr15.xc1.qb vdd preset 0 preset_switch
SP15x2q xmacro.xarray.xr15.xc2.q 0 preset 0 preset_switch
SP15x2qb xmacro.xarray.xr15.xc2.qb vdd preset 0 preset_switch
SP15x3q xmacro.xarray.xr15.xc3.q 0 preset 0 preset_switch
SP15x3qb xmacro.xarray.xr15.xc3.qb vdd preset 0 preset_switch
SP15x4q xmacro.xarray.xr15.xc4.q 0 preset 0 preset_switch
SP15x4qb xmacro.xarray.xr15.xc4.qb vdd preset 0 preset_switch
SP15x5q xmacro.xarray.xr15.xc5.q 0 preset 0 preset_switch
SP15x5qb xmacro.xarray.xr15.xc5.qb vdd preset 0 preset_switch
SP15x6q xmacro.xarray.xr15.xc6.q 0 preset 0 preset_switch
SP15x6qb xmacro.xarray.xr15.xc6.qb vdd preset 0 preset_switch
SP15x7q xmacro.xarray.xr15.xc7.q 0 preset 0 preset_switch
SP15x7qb xmacro.xarray.xr15.xc7.qb vdd preset 0 preset_switch
SP15x8q xmacro.xarray.xr15.xc8.q 0 preset 0 preset_switch
SP15x8qb xmacro.xarray.xr15.xc8.qb vdd preset 0 preset_switch
SP15x9q xmacro.xarray.xr15.xc9.q 0 preset 0 preset_switch
SP15x9qb xmacro.xarray.xr15.xc9.qb vdd preset 0 preset_switch
SP15x10q xmacro.xarray.xr15.xc10.q 0 preset 0 preset_switch
SP15x10qb xmacro.xarray.xr15.xc10.qb vdd preset 0 preset_switch
SP15x11q xmacro.xarray.xr15.xc11.q 0 preset 0 preset_switch
SP15x11qb xmacro.xarray.xr15.xc11.qb vdd preset 0 preset_switch
SP15x12q xmacro.xarray.xr15.xc12.q 0 preset 0 preset_switch
SP15x12qb xmacro.xarray.xr15.xc12.qb vdd preset 0 preset_switch
SP15x13q xmacro.xarray.xr15.xc13.q 0 preset 0 preset_switch
SP15x13qb xmacro.xarray.xr15.xc13.qb vdd preset 0 preset_switch
SP15x14q xmacro.xarray.xr15.xc14.q 0 preset 0 preset_switch
SP15x14qb xmacro.xarray.xr15.xc14.qb vdd preset 0 preset_switch
SP15x15q xmacro.xarray.xr15.xc15.q 0 preset 0 preset_switch
SP15x15qb xmacro.xarray.xr15.xc15.qb vdd preset 0 preset_switch
SPQ0 xmacro.xctrl.ql0 0 preset 0 preset_switch
SPQ1 xmacro.xctrl.ql1 0 preset 0 preset_switch
SPQ2 xmacro.xctrl.ql2 0 preset 0 preset_switch
SPQ3 xmacro.xctrl.ql3 0 preset 0 preset_switch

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
rusage all
.endc
.end
