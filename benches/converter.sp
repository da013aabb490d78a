* Kolpa on its board, shared by the converter benches
.include cells/kolpa.sp
.include benches/board.sp

* These benches use the default sparse solver. With KLU, runs stopped with a time step too small
* at node vref once the stage's clamp reference was tied to it, and a stopping run passed that
* point without KLU. KLU saves only about 11 % here, because the time goes into the devices'
* evaluation at each time point, not into the solver (six steady corner runs of 7.3 us took 15 to
* 19 CPU minutes with KLU against 17 to 23 without it, and the ff_hot 3.3 V run stopped with KLU).

* Logic inputs enter as 0 or 1 on code0..code4, en_in and stagger_in and are driven onto the pins
* by kit buffers on their own rail, so the IP's vlogic current excludes the bench's logic.
.subckt converter_board vbat vabat vlogic vlogic_bench li vout lx vref vref_ss code0 code1 code2 code3 code4 en_in stagger_in vss

* supply pads
xwires vbat vin vss bond_wires
xawire vabat avin supply_wire

* logic inputs
bt0 t0 vss v = v(vlogic_bench)*v(code0)
bt1 t1 vss v = v(vlogic_bench)*v(code1)
bt2 t2 vss v = v(vlogic_bench)*v(code2)
bt3 t3 vss v = v(vlogic_bench)*v(code3)
bt4 t4 vss v = v(vlogic_bench)*v(code4)
ben e0 vss v = v(vlogic_bench)*v(en_in)
bst s0 vss v = v(vlogic_bench)*v(stagger_in)
xbt0 trim0 t0 vlogic_bench vss sg13g2_buf_1
xbt1 trim1 t1 vlogic_bench vss sg13g2_buf_1
xbt2 trim2 t2 vlogic_bench vss sg13g2_buf_1
xbt3 trim3 t3 vlogic_bench vss sg13g2_buf_1
xbt4 trim4 t4 vlogic_bench vss sg13g2_buf_1
xben en e0 vlogic_bench vss sg13g2_buf_1
xbst stagger s0 vlogic_bench vss sg13g2_buf_1
xclk clk_load saw_clk vlogic_bench vss sg13g2_buf_1

* converter, sensing at the output
xk vin avin vlogic vss lx vout vref vref_ss trim0 trim1 trim2 trim3 trim4 en stagger saw_clk kolpa
xf li vout output_filter
.ends converter_board
