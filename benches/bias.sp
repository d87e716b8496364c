Bias currents into their loads, and start-up after enable

.options method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vbias vddi 0 {vdd}

* ENABLE
* Low for the first 200 ns to check that every output is off.
ven ensrc 0 pwl(0 0 200n 0 201n {vdd})
ren ensrc en 1k

xdut en ib_vco ib_cml ib_pump ib_fll ib_buf ib_ssa ib_ssb vddi 0 bias

* LOADS
* The oscillator mirrors ib_vco from a PMOS diode, the other blocks take theirs in an NMOS diode.
vmvco ib_vco lvco 0
xlvco lvco lvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vmcml ib_cml lcml 0
xlcml lcml lcml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmpump ib_pump lpump 0
xlpump lpump lpump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmfll ib_fll lfll 0
xlfll lfll lfll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmbuf ib_buf lbuf 0
xlbuf lbuf lbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmssa ib_ssa lssa 0
xlssa lssa lssa 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
vmssb ib_ssb lssb 0
xlssb lssb lssb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
cwvco ib_vco 0 50f  $ wire estimate, bias lines
cwcml ib_cml 0 50f
cwpump ib_pump 0 50f
cwfll ib_fll 0 50f
cwbuf ib_buf 0 50f
cwssa ib_ssa 0 50f
cwssb ib_ssb 0 50f

.control
set num_threads=1
tran 1n 4u 0 1n

* OFF STATE
meas tran off_vco max i(vmvco) from=100n to=190n
meas tran off_cml max i(vmcml) from=100n to=190n
meas tran off_buf max i(vmbuf) from=100n to=190n
meas tran off_ssa max i(vmssa) from=100n to=190n
meas tran off_ssb max i(vmssb) from=100n to=190n
let off_na = 1e9*max(max(abs(off_vco), max(abs(off_cml), abs(off_buf))), max(abs(off_ssa), abs(off_ssb)))

* FINAL CURRENTS
meas tran fvco avg i(vmvco) from=3.5u to=4u
meas tran fcml avg i(vmcml) from=3.5u to=4u
meas tran fpump avg i(vmpump) from=3.5u to=4u
meas tran ffll avg i(vmfll) from=3.5u to=4u
meas tran fbuf avg i(vmbuf) from=3.5u to=4u
meas tran fssa avg i(vmssa) from=3.5u to=4u
meas tran fssb avg i(vmssb) from=3.5u to=4u
meas tran fsup avg i(vbias) from=3.5u to=4u
let i_vco_ua = -1e6*fvco
let i_cml_ua = 1e6*fcml
let i_pump_ua = 1e6*fpump
let i_fll_ua = 1e6*ffll
let i_buf_ua = 1e6*fbuf
let i_ssa_ua = 1e6*fssa
let i_ssb_ua = 1e6*fssb
let supply_ua = -1e6*fsup

* SETTLING
* Last crossing of a 1% band around the final value, from the enable edge.
let evco = abs(i(vmvco)/fvco - 1)
let epump = abs(i(vmpump)/fpump - 1)
let ecml = abs(i(vmcml)/fcml - 1)
meas tran tvco when evco=0.01 cross=LAST
meas tran tpump when epump=0.01 cross=LAST
meas tran tcml when ecml=0.01 cross=LAST
let bias_settle_us = 1e6*(max(tvco, max(tpump, tcml)) - 200.5n)

print i_vco_ua i_cml_ua i_pump_ua i_fll_ua i_buf_ua i_ssa_ua i_ssb_ua supply_ua
print off_na bias_settle_us
.endc

.end
