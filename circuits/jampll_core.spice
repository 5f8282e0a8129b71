* jampll_core: the analog macro's core. It only wires the eight blocks of circuits/ (one block a file)
* and carries the estimated wire loads of the long nets between them until the macro is drawn.
*
* Ports
*   vdda vddd vss   supplies (1.8 V): vdda feeds bias, pump and ring; vddd feeds PFD, divider, gate, buffer
*   ref_clk         50 MHz reference, to the detector
*   clk_out         the lane clock (the buffer's output; the lane's 100 fF is outside the macro)
*   div             divided clock, to the controller (lockdet, refloss)
*   bias_en ring_en byp b0 b1 b2 p0 p1 hold preset pfd_rst div_rstn gate_en
*                   controller outputs (full-rail logic); ring_en also clears the clock gate
*   vlo vhi         window comparators on the control voltage, to the controller
*
* ib_div and ib_pfd: the divider and the detector are static and dynamic CMOS that take no bias in
* this first cut, so these two bias outputs are reserved; each sinks its 10 uA from vddd.
.subckt jampll_core vdda vddd vss ref_clk clk_out div bias_en ring_en byp b0 b1 b2 p0 p1 hold preset
+ pfd_rst div_rstn gate_en vlo vhi
xbias vdda vss bias_en ib_cp ib_ring vddd vddd pll_bias
xpfd  vddd vss ref_clk div pfd_rst up upb dn dnb pll_pfd
xcp   vdda vss up upb dn dnb hold preset p0 p1 ib_cp vctrl vlo vhi pll_cp
xlf   vctrl vco vss pll_lf
xring vdda vss ring_en vco b0 b1 b2 ib_ring ck ph1 ph2 byp pll_ring
xdiv  vddd vss ck p0 p1 div_rstn div pll_div
xgate vddd vss ck gate_en gck ring_en pll_gate
xbuf  vddd vss gck clk_out pll_buf
* estimated wire loads (about 0.1 fF/um of metal 2 to 3 plus the far end's via stacks)
cw_up    up    vss 8f    $ estimated wire load: PFD to pump, about 60 um
cw_upb   upb   vss 8f    $ estimated wire load: PFD to pump, about 60 um
cw_dn    dn    vss 8f    $ estimated wire load: PFD to pump, about 60 um
cw_dnb   dnb   vss 8f    $ estimated wire load: PFD to pump, about 60 um
cw_vctrl vctrl vss 20f   $ estimated wire load: pump to the filter's C1 and R2 and the comparators, about 150 um
cw_vco   vco   vss 10f   $ estimated wire load: R3/C3 to the ring's V-to-I, about 80 um
cw_ck    ck    vss 5f    $ estimated wire load: ring to divider and gate, about 40 um
cw_div   div   vss 10f   $ estimated wire load: divider to PFD and the controller's edge, about 100 um
cw_gck   gck   vss 3f    $ estimated wire load: gate to buffer, about 25 um
cw_ibcp  ib_cp   vss 10f $ estimated wire load: bias to pump, about 100 um
cw_ibrg  ib_ring vss 10f $ estimated wire load: bias to ring, about 100 um
.ends jampll_core
