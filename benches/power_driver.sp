power cell timing bench

* ramp supplies from zero
* The ramp starts every latch from a defined state.
vstage vin 0 pwl(0 0 10n {vdd})
vlogic vlogic 0 pwl(0 0 10n {vlogic})

* bias and reference for the clamps, settled from the start
* A diode-connected bias unit at 10 uA stands in for the bias cell, which
* this configuration does not draw.
ibias 0 nbias 10u
xnbias nbias nbias 0 0 sg13_hv_nmos w=2u l=1u
cnbias nbias 0 1p
vref vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 1p

* pwm at 10 MHz, duty 0.4, with comparator-like edges
vpwm pwm_src 0 pulse(0 {vdd} 20n 1n 1n 39n 100n)
rpwm pwm_src pwm 200

* enable at 70 ns, between pwm pulses
ven en_src 0 pulse(0 {vlogic} 70n 1n 1n 1u 2u)
xen_buf en en_src vlogic 0 sg13g2_buf_1

* stagger high for the five-segment copy, low for the single-segment copy
vstagger_on st_on_src 0 {vlogic}
xst_on st_on st_on_src vlogic 0 sg13g2_buf_1
vstagger_off st_off_src 0 0
xst_off st_off st_off_src vlogic 0 sg13g2_buf_1

* five-segment copy
xp_s vin 0 s_lx vlogic pwm en st_on nbias vref s_dis s_hs1 s_hs2 s_hs3 s_hs4 s_hs5 s_ls1 s_ls2 s_ls3 s_ls4 s_ls5 s_gp1 s_gp5 s_gn1 s_gn5 power

* single-segment copy
xp_o vin 0 o_lx vlogic pwm en st_off nbias vref o_dis o_hs1 o_hs2 o_hs3 o_hs4 o_hs5 o_ls1 o_ls2 o_ls3 o_ls4 o_ls5 o_gp1 o_gp5 o_gn1 o_gn5 power

* inductor current at the edges, 30 mA out of lx
iload_s s_lx 0 30m
iload_o o_lx 0 30m
cdis_s s_dis 0 10f
cdis_o o_dis 0 10f

* copy of hs1, 2 ns late, to sample the clamped gate
bhs1_copy hs1_copy 0 v=v(s_hs1)
ths1_late hs1_copy 0 hs1_late 0 z0=100 td=2n
rhs1_late hs1_late 0 100

.save v(pwm) v(s_lx) v(o_lx) v(hs1_late)
.save v(s_hs1) v(s_hs2) v(s_hs3) v(s_hs4) v(s_hs5) v(s_ls1) v(s_ls2) v(s_ls3) v(s_ls4) v(s_ls5)
.save v(o_hs1) v(o_hs2) v(o_hs3) v(o_hs4) v(o_hs5) v(o_ls1) v(o_ls2) v(o_ls3) v(o_ls4) v(o_ls5)
.save v(s_gp1) v(s_gp5) v(s_gn1) v(s_gn5) v(o_gp1) v(o_gp5) v(o_gn1) v(o_gn5)
.tran 50p 290n

* high side on at the rising pwm edge (220 ns)
.meas tran hs1_on when v(s_hs1)={vdd/2} rise=1 td=215n
.meas tran hs2_on when v(s_hs2)={vdd/2} rise=1 td=215n
.meas tran hs3_on when v(s_hs3)={vdd/2} rise=1 td=215n
.meas tran hs4_on when v(s_hs4)={vdd/2} rise=1 td=215n
.meas tran hs5_on when v(s_hs5)={vdd/2} rise=1 td=215n

* low side off at the rising pwm edge
.meas tran ls1_off when v(s_ls1)={vdd/2} fall=1 td=215n
.meas tran ls2_off when v(s_ls2)={vdd/2} fall=1 td=215n
.meas tran ls3_off when v(s_ls3)={vdd/2} fall=1 td=215n
.meas tran ls4_off when v(s_ls4)={vdd/2} fall=1 td=215n
.meas tran ls5_off when v(s_ls5)={vdd/2} fall=1 td=215n

* high side off at the falling pwm edge (260 ns)
.meas tran hs1_off when v(s_hs1)={vdd/2} fall=1 td=255n
.meas tran hs2_off when v(s_hs2)={vdd/2} fall=1 td=255n
.meas tran hs3_off when v(s_hs3)={vdd/2} fall=1 td=255n
.meas tran hs4_off when v(s_hs4)={vdd/2} fall=1 td=255n
.meas tran hs5_off when v(s_hs5)={vdd/2} fall=1 td=255n

* low side on at the falling pwm edge
.meas tran ls1_on when v(s_ls1)={vdd/2} rise=1 td=255n
.meas tran ls2_on when v(s_ls2)={vdd/2} rise=1 td=255n
.meas tran ls3_on when v(s_ls3)={vdd/2} rise=1 td=255n
.meas tran ls4_on when v(s_ls4)={vdd/2} rise=1 td=255n
.meas tran ls5_on when v(s_ls5)={vdd/2} rise=1 td=255n

* spacing between taps, five-segment mode
.meas tran stagger_max_ns param='1e9*max(max(max(max(hs2_on-hs1_on,hs3_on-hs2_on),max(hs4_on-hs3_on,hs5_on-hs4_on)),max(max(ls2_off-ls1_off,ls3_off-ls2_off),max(ls4_off-ls3_off,ls5_off-ls4_off))),max(max(max(hs2_off-hs1_off,hs3_off-hs2_off),max(hs4_off-hs3_off,hs5_off-hs4_off)),max(max(ls2_on-ls1_on,ls3_on-ls2_on),max(ls4_on-ls3_on,ls5_on-ls4_on))))'
.meas tran stagger_min_ns param='1e9*min(min(min(min(hs2_on-hs1_on,hs3_on-hs2_on),min(hs4_on-hs3_on,hs5_on-hs4_on)),min(min(ls2_off-ls1_off,ls3_off-ls2_off),min(ls4_off-ls3_off,ls5_off-ls4_off))),min(min(min(hs2_off-hs1_off,hs3_off-hs2_off),min(hs4_off-hs3_off,hs5_off-hs4_off)),min(min(ls2_on-ls1_on,ls3_on-ls2_on),min(ls4_on-ls3_on,ls5_on-ls4_on))))'
.meas tran stagger_ns param='1e9*(hs5_on-hs1_on+ls5_off-ls1_off+hs5_off-hs1_off+ls5_on-ls1_on)/16'

* dead time at the gate thresholds, five-segment mode
.meas tran gn5_off_r when v(s_gn5)=0.6 fall=1 td=215n
.meas tran gp1_on_r when v(s_gp1)={vdd-0.6} fall=1 td=215n
.meas tran dead_rise_ns param='(gp1_on_r-gn5_off_r)*1e9'
.meas tran gp5_off_f when v(s_gp5)={vdd-0.6} rise=1 td=255n
.meas tran gn1_on_f when v(s_gn1)=0.6 rise=1 td=255n
.meas tran dead_fall_ns param='(gn1_on_f-gp5_off_f)*1e9'

* edge length from the first gate to move to the last, five-segment mode
.meas tran gn1_off_r when v(s_gn1)=0.6 fall=1 td=215n
.meas tran gp5_on_r when v(s_gp5)={vdd-0.6} fall=1 td=215n
.meas tran gp1_off_f when v(s_gp1)={vdd-0.6} rise=1 td=255n
.meas tran gn5_on_f when v(s_gn5)=0.6 rise=1 td=255n
.meas tran edge_rise_ns param='(gp5_on_r-gn1_off_r)*1e9'
.meas tran edge_fall_ns param='(gn5_on_f-gp1_off_f)*1e9'

* clamp entry and levels below vin, segment 1, five-segment mode
.meas tran clamp_entry_ns param='(gp1_on_r-hs1_on)*1e9'
.meas tran gp1_clamp_on find v(s_gp1) when v(hs1_late)={vdd/2} rise=1 td=215n
.meas tran gp1_clamp_off find v(s_gp1) when v(hs1_late)={vdd/2} fall=1 td=255n
.meas tran clamp_on_v param='vdd-gp1_clamp_on'
.meas tran clamp_off_v param='vdd-gp1_clamp_off'

* pwm to first gate
.meas tran pwm_r when v(pwm)={vdd/2} rise=1 td=215n
.meas tran pwm_f when v(pwm)={vdd/2} fall=1 td=255n
.meas tran delay_rise_ns param='(gp1_on_r-pwm_r)*1e9'
.meas tran delay_fall_ns param='(gp1_off_f-pwm_f)*1e9'

* dead time, single-segment mode
.meas tran o_gn5_off_r when v(o_gn5)=0.6 fall=1 td=215n
.meas tran o_gp1_on_r when v(o_gp1)={vdd-0.6} fall=1 td=215n
.meas tran dead_rise_single_ns param='(o_gp1_on_r-o_gn5_off_r)*1e9'
.meas tran o_gp5_off_f when v(o_gp5)={vdd-0.6} rise=1 td=255n
.meas tran o_gn1_on_f when v(o_gn1)=0.6 rise=1 td=255n
.meas tran dead_fall_single_ns param='(o_gn1_on_f-o_gp5_off_f)*1e9'

* segment skew, single-segment mode
.meas tran o_hs1_on when v(o_hs1)={vdd/2} rise=1 td=215n
.meas tran o_hs2_on when v(o_hs2)={vdd/2} rise=1 td=215n
.meas tran o_hs3_on when v(o_hs3)={vdd/2} rise=1 td=215n
.meas tran o_hs4_on when v(o_hs4)={vdd/2} rise=1 td=215n
.meas tran o_hs5_on when v(o_hs5)={vdd/2} rise=1 td=215n
.meas tran o_ls1_off when v(o_ls1)={vdd/2} fall=1 td=215n
.meas tran o_ls2_off when v(o_ls2)={vdd/2} fall=1 td=215n
.meas tran o_ls3_off when v(o_ls3)={vdd/2} fall=1 td=215n
.meas tran o_ls4_off when v(o_ls4)={vdd/2} fall=1 td=215n
.meas tran o_ls5_off when v(o_ls5)={vdd/2} fall=1 td=215n
.meas tran o_hs1_off when v(o_hs1)={vdd/2} fall=1 td=255n
.meas tran o_hs2_off when v(o_hs2)={vdd/2} fall=1 td=255n
.meas tran o_hs3_off when v(o_hs3)={vdd/2} fall=1 td=255n
.meas tran o_hs4_off when v(o_hs4)={vdd/2} fall=1 td=255n
.meas tran o_hs5_off when v(o_hs5)={vdd/2} fall=1 td=255n
.meas tran o_ls1_on when v(o_ls1)={vdd/2} rise=1 td=255n
.meas tran o_ls2_on when v(o_ls2)={vdd/2} rise=1 td=255n
.meas tran o_ls3_on when v(o_ls3)={vdd/2} rise=1 td=255n
.meas tran o_ls4_on when v(o_ls4)={vdd/2} rise=1 td=255n
.meas tran o_ls5_on when v(o_ls5)={vdd/2} rise=1 td=255n
.meas tran skew_hs_on_ps param='1e12*(max(max(max(o_hs1_on,o_hs2_on),max(o_hs3_on,o_hs4_on)),o_hs5_on)-min(min(min(o_hs1_on,o_hs2_on),min(o_hs3_on,o_hs4_on)),o_hs5_on))'
.meas tran skew_ls_off_ps param='1e12*(max(max(max(o_ls1_off,o_ls2_off),max(o_ls3_off,o_ls4_off)),o_ls5_off)-min(min(min(o_ls1_off,o_ls2_off),min(o_ls3_off,o_ls4_off)),o_ls5_off))'
.meas tran skew_hs_off_ps param='1e12*(max(max(max(o_hs1_off,o_hs2_off),max(o_hs3_off,o_hs4_off)),o_hs5_off)-min(min(min(o_hs1_off,o_hs2_off),min(o_hs3_off,o_hs4_off)),o_hs5_off))'
.meas tran skew_ls_on_ps param='1e12*(max(max(max(o_ls1_on,o_ls2_on),max(o_ls3_on,o_ls4_on)),o_ls5_on)-min(min(min(o_ls1_on,o_ls2_on),min(o_ls3_on,o_ls4_on)),o_ls5_on))'
.meas tran skew_single_ps param='max(max(skew_hs_on_ps,skew_ls_off_ps),max(skew_hs_off_ps,skew_ls_on_ps))'

* single-segment timing against the five-segment copy, turn-on at tap 1 and turn-off at tap 5
.meas tran single_vs_taps_ps param='1e12*max(max(abs(o_hs1_on-hs1_on),abs(o_ls5_off-ls5_off)),max(abs(o_hs5_off-hs5_off),abs(o_ls1_on-ls1_on)))'

.end
