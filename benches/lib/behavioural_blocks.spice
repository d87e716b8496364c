* Behavioural stand-ins with the port lists of the analog cells
* Bench aid only, for bringing up the loop while cells are missing: never part of the IP.
* benches/loop.py copies in the stand-in of a cell that the netlist lacks, and says so.

* OSCILLATOR
.param bhv_fvco=4.8e9 bhv_kvco=100e6 bhv_amp=0.8 bhv_vcm=0.75 bhv_vzero=0.9 bhv_phase=0

.subckt coil p1 p2 p3 p4 o
r1 p1 o 1meg
r2 p2 o 1meg
r3 p3 o 1meg
r4 p4 o 1meg
.ends coil

* ph is the phase lead over bhv_fvco in cycles, integrated on 1 nF
.subckt vco_core p1 p2 p3 p4 vctrl b0 b1 b2 b3 mode_h mode_l en ibias vcm vdd vss
cph ph vss 1n
rph ph vss 1e12
bph vss ph i=1n*bhv_kvco*(v(vctrl)-bhv_vzero)
ba sa vss v=bhv_amp/2*sin(2*pi*(bhv_fvco*time+v(ph)))
ep1 p1i vss vol='bhv_vcm+v(sa)'
ep3 p3i vss vol='bhv_vcm-v(sa)'
ep2 p2i vss vol='bhv_vcm-v(sa)'
ep4 p4i vss vol='bhv_vcm+v(sa)'
rp1 p1i p1 20
rp2 p2i p2 20
rp3 p3i p3 20
rp4 p4i p4 20
vcmout vcmi vss bhv_vcm
rcm vcmi vcm 1k
rbias vdd ibias 2k
.ends vco_core

* DIVIDERS
.model bhv_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

.subckt div2_cml inp inn outp outn ibias vdd vss
bd d vss v=v(inp)-v(inn)
a1 [d] [dd] bhv_adc
a2 dd q bhv_div2
a3 [q] [qa] bhv_dac
ep outp vss vol='v(vdd)-0.4+0.4*v(qa)'
en outn vss vol='v(vdd)-0.4*v(qa)'
rbias ibias vss 5k
.model bhv_div2 d_fdiv(div_factor=2 high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.ends div2_cml

.subckt cml2cmos inp inn out vdd vss
bo out vss v=v(vdd)*(1+tanh(50*(v(inp)-v(inn))))/2
.ends cml2cmos

.subckt div15_tspc in out vdd vss
bd d vss v=v(in)-v(vdd)/2
a1 [d] [dd] bhv_adc
a2 dd q bhv_div15
a3 [q] [qa] bhv_dac
eo out vss vol='v(vdd)*v(qa)'
cin in vss 5f
.model bhv_div15 d_fdiv(div_factor=15 high_cycles=7 rise_delay=1e-12 fall_delay=1e-12)
.ends div15_tspc

.subckt tspc_div2 in out vdd vss
bd d vss v=v(in)-v(vdd)/2
a1 [d] [dd] bhv_adc
a2 dd q bhv_half
a3 [q] [qa] bhv_dac
eo out vss vol='v(vdd)*v(qa)'
cin in vss 2f
.model bhv_half d_fdiv(div_factor=2 high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.ends tspc_div2

* REFERENCE PATH
.subckt ref_squarer in out outb vdd vss
cc in m 2p
rm m vss 50k
bo out vss v=v(vdd)*(1+tanh(30*v(m)))/2
bb outb vss v=v(vdd)*(1-tanh(30*v(m)))/2
.ends ref_squarer

* Pulse opens an RC delay after the falling clock edge and closes at the rising edge.
.subckt ss_pulser clk en pulse vdd vss
bi ni vss v=v(vdd)-v(clk)
rd ni nd 1k
cd nd vss 0.45p
bo pulse vss v='v(clk) < v(vdd)/2 && v(nd) > v(vdd)/2 && v(en) > v(vdd)/2 ? v(vdd) : 0'
.ends ss_pulser

* SUB-SAMPLING DETECTOR
.model bhv_track sw vt=0.9 vh=0 ron=50 roff=1e12

.subckt ss_sampler vp vn clk clkb sp sn vdd vss
s1 vp sp clk vss bhv_track
s2 vn sn clk vss bhv_track
c1 sp vss 50f
c2 sn vss 50f
.ends ss_sampler

.param bhv_gm=10u

.subckt ss_pump sp sn pulse g0 g1 vctrl ibias vdd vss
bp vss vctrl i='bhv_gm*(v(sp)-v(sn))*(v(pulse) > v(vdd)/2 ? 1 : 0)'
rbias ibias vss 5k
.ends ss_pump

* FREQUENCY HELPER AND WINDOW
.subckt fll_pfd ref div en wide up dn vdd vss
cr ref vss 3f
cd div vss 3f
ru up vss 1k
rd dn vss 1k
.ends fll_pfd

.subckt fll_pump up dn en vctrl ibias vdd vss
rbias ibias vss 5k
.ends fll_pump

.subckt vctrl_window vctrl vcm low high vdd vss
bl low vss v='v(vctrl) < v(vcm)-0.2 ? v(vdd) : 0'
bh high vss v='v(vctrl) > v(vcm)+0.2 ? v(vdd) : 0'
.ends vctrl_window

* FILTER AND BIAS
.subckt loop_filter vctrl vcm hold vdd vss r=10k c1=40p c2=2p
r1 vctrl nz {r}
c1 nz vss {c1}
c2 vctrl vss {c2}
.ends loop_filter

.subckt bias en ib_vco ib_cml ib_pump ib_fll ib_buf vdd vss
ivco ib_vco vss 100u
icml vdd ib_cml 100u
ipump vdd ib_pump 10u
ifll vdd ib_fll 10u
ibuf vdd ib_buf 100u
.ends bias
