# Sampler isolation buffer

ss_buffer sits between an oscillator core's ports and the sampler. It keeps the sampler's switch charge off the tank and sets the amplitude that the sampler sees, which is the amplitude term of the loop gain. Core A's buffer drives the main sampler and its dummy. Core B carries a second, identical buffer into a copy of the sampler, so both cores see the same input network and both buffers the same load.

## Design

The ports sit at 0.6 to 0.9 V and swing about 1.5 V differential peak, far more than the stage needs. Each input is AC-coupled through 12.5 fF onto the gate of an nfet_01v8_lvt pair (30/0.15 µm), so the gates see about 0.38 of the port swing. That still switches the pair fully, and the port sees only about 13 fF of the stage.

The pair runs at 1.2 mA, mirrored twelve times from the 100 µA reference, with an lvt cascode and 1 kOhm poly loads to vdd. The cascode keeps the sampler's kicks off the pair's drains. The drains sit near 1.3 V, which would leave the sampler's NMOS switches (gate at vdd) no overdrive, so the outputs are AC-coupled through 290 fF and re-biased through 22 kOhm. One poly string sets the cascode gate, the pair gate and the output common mode at 0.75, 0.6 and 0.425 of vdd, so these follow the supply and not the process. The sampler's switching pulls the output common mode about 40 mV below the string's tap.

The sampler's 75 fF, seen through the coupling cap, limits the swing at 4.8 GHz more than the load resistor does. The swing therefore follows the tail current more closely than the product of current and load. The bias block gives each buffer a reference that is 80% constant-gm and 20% from the CTAT loop (ib_ssa and ib_ssb), which holds the swing within about ±4% over the corners and crossings run below. The 59/41 mix of the other outputs left it 11% high at fast.

The two new mirror pairs load the bias block's pg and pc lines with about 400 µm more gate. In the bias bench the settling after enable went from 0.46 to 0.78 µs at typical (0.65 at slow, 0.78 at fast), inside the 2 µs that start-up allows for the bias. ib_ssa measured 100.3, 98.4 and 106.4 µA at typical, slow and fast into the bench's NMOS diode.

A fixed 50 fF MIM trim on each input brings the port load back to what the sampler presented (see ss_buffer_port_load.md).

## Ports

| port | use |
|---|---|
| inp, inn | oscillator ports, AC-coupled |
| outp, outn | to one ss_sampler (main and dummy), common mode about 0.7 V |
| ibias | 100 µA sunk into an NMOS diode, from ib_ssa or ib_ssb |
| vdd, vss | supply |

## Results

ss_buffer bench (`signoff sim signoff/tobrin.toml ss_buffer --corner ...`), schematic, with the bias block's ib_ssa as reference, a 4.8 GHz tank source of 1.47 V differential peak on the ports and one ss_sampler clocked at 160 MHz as load. Isolation is the port voltage for an AC current into the outputs, against the same current into the ports, at 4.8 GHz, the worse of the differential and common-mode cases.

| run | swing (mV diff peak) | output common mode (mV) | isolation (dB) | supply (mA) | input capacitance (fF) |
|---|---|---|---|---|---|
| typical | 447 | 719 | 52.4 | 1.14 | 65.7 |
| slow | 463 | 674 | 53.2 | 1.06 | 75.5 |
| fast | 466 | 754 | 51.8 | 1.22 | 56.7 |
| slow at -40 °C | 428 | 673 | 54.3 | 0.81 | 75.5 |
| fast at 125 °C, 1.71 V | 444 | 687 | 50.2 | 1.54 | 56.7 |

The differential isolation is about 61 dB at every corner. The common-mode path is the weaker one. The input capacitance is mostly the trim, so it moves with the MIM corner as the banks do.

By hand at typical, with port swings of 0.99, 1.35 and 1.54 V differential peak, the output swing was 379, 421 and 433 mV (before the trim was added). The stage is close to limiting over the cores' own amplitude range, but not fully.

In a hand deck of the oscillator with its loads, built like the spur bench's kick run (typical, schematic, code 8 low mode, vctrl at vcm, sampler clocked from ref_squarer, 50 ns window), the sidebands at ±160 MHz on core A's ports were -39.6 dBc with the earlier loads (sampler straight on the ports) and -89.8 dBc with the buffer in place, which is at the floor of that window. The swing at the sampler input in that run was 408 mV differential peak.
