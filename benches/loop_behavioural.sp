Tobrin sub-sampling loop with behavioural stand-ins
* Design aid only, at typical: ideal stand-ins for every block, not part of the IP.

.param fref=160e6 tref={1/fref} fvco=4.8e9 kvco=100e6 amp=0.8 vcm=0.75
.param gm=10u duty=0.45 guard={0.025*tref}
.param rz=5.26k c1=75.65p c2=3.93p
.param vpreset=0.9 perr=30p

* REFERENCE
* crosses 50% falling at (k + 1/2) T_ref, where the oscillator completes a whole cycle when in lock
vref ref 0 pulse(1.8 0 {tref/2-10p} 20p 20p {tref/2-20p} {tref})

* OSCILLATOR
* ph is the phase lead over 4.8 GHz in cycles, integrated on 1 nF
cph ph 0 1n
bph 0 ph i=1n*kvco*(v(vctrl)-vpreset)
bvp vp 0 v=vcm+amp/2*sin(2*pi*(fvco*time+v(ph)))
bvn vn 0 v=vcm-amp/2*sin(2*pi*(fvco*time+v(ph)))

* SAMPLER
.model track sw vt=0.9 vh=0 ron=10 roff=1e12
s1 vp sp ref 0 track
s2 vn sn ref 0 track
ch1 sp 0 50f
ch2 sn 0 50f

* PULSER AND PUMP
vpulse pulse 0 pulse(0 1 {tref/2+guard} 10p 10p {duty*tref-10p} {tref})
bpump vctrl 0 i=gm*(v(sp)-v(sn))*v(pulse)

* ERROR READOUT
* A second ideal sample and hold keeps each held value for a whole reference period, so the
* settling measures see only the end-of-hold samples.
s3 sp rp 0 ref readout
s4 sn rn 0 ref readout
.model readout sw vt=-0.9 vh=0 ron=10 roff=1e12
cr1 rp 0 50f
cr2 rn 0 50f

* FILTER
rz vctrl nz {rz}
cz nz 0 {c1}
cp vctrl 0 {c2}

.ic v(ph)={perr*fvco} v(vctrl)={vpreset} v(nz)={vpreset}
.tran 4.1667p 1u 0 4.1667p uic
.options method=trap

.control
set num_threads=1
run
let phase_ps = v(ph)/4.8e9*1e12
let held_ps = (v(rp)-v(rn))/(2*pi*4.8e9*0.8)*1e12
let held_mag = abs(held_ps)
meas tran held_start find held_ps at=20n
meas tran held_end find held_ps at=1u
meas tran phase_end find phase_ps at=1u
meas tran settle_5ps when held_mag=5 cross=last
meas tran settle_1ps when held_mag=1 cross=last
meas tran vctrl_end find v(vctrl) at=1u
wrdata loop_behavioural.txt held_ps phase_ps v(vctrl)
.endc
.end
