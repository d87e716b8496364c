* Behavioural oscillator port and divider for the settling run of the loop bench. Not part of the IP.
* The tuning curve f0 + f1 (v - v0) + f2 (v - v0)^2, the port amplitude and common mode come
* from the open-loop runs of the transistor oscillator at the same corner, the varactor load
* from a small-signal run of the disabled cores.
.subckt oscillator_behavioural vctrl p1 p3 div vcm vdd vss
+ f_nominal=4.8e9 f0=4.8e9 f1=100e6 f2=0 v0=0.8 amplitude=1.4 cm=0.8 theta=0 divide=30
+ divider_phase=0 rs=100 c_varactor=0.35p

* EXCESS PHASE
* Radians over 2 pi f_nominal t. Keeping the carrier out of the integrator keeps the node small,
* so the truncation error control holds the phase to microradians.
bphase vss phase i=2*pi*(f0 - f_nominal + f1*(v(vctrl, vss) - v0) + f2*(v(vctrl, vss) - v0)^2)
cphase phase vss 1

* PORT
bport_p port_p vss v=cm + amplitude/2*sin(2*pi*f_nominal*time + v(phase, vss) + theta)
bport_n port_n vss v=cm - amplitude/2*sin(2*pi*f_nominal*time + v(phase, vss) + theta)
rport_p port_p p1 {rs}  $ source impedance of the detector sweep
rport_n port_n p3 {rs}

* LOADS ON THE LOOP
cvaractor vctrl vss {c_varactor}  $ the varactors of both cores at their bias
vreplica replica vss {cm}
rreplica replica vcm 500  $ about 1/gm of the replica device

* DIVIDER
* Rises where the divided phase passes zero, with edges of about 60 ps into the PFD load.
bdivider divider vss v=v(vdd, vss)/2*(1 + tanh(40*sin((2*pi*f_nominal*time + v(phase, vss) + theta)/divide + divider_phase)))
rdivider divider div 1k

.ends oscillator_behavioural
