* Kolpa buck converter, top level
.subckt kolpa vin avin vlogic vss lx fb vref vref_ss trim0 trim1 trim2 trim3 trim4 en stagger saw_clk

* controller
xbias avin vss nbias pbias bias
xnet fb inn verr vss dis type3
xea avin vss vref_ss inn verr nbias pbias dis ea
xsaw avin vss vlogic vref trim0 trim1 trim2 trim3 trim4 vsaw saw_clk nbias pbias sawtooth
xpwm avin vss verr vsaw pwm nbias pbias pwm_comparator

* power path
xdrv vin vss vlogic pwm en stagger hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 dis driver
xstage vin vss lx hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 nbias vref stage
xdecap vin vss decap

* wire loads between blocks
xw1 verr vss cparasitic c=20f
xw2 vsaw vss cparasitic c=20f
xw3 pwm vss cparasitic c=20f
xw4 dis vss cparasitic c=20f
.ends kolpa
