# Sampler isolation buffer

ss_buffer sits between an oscillator core's ports and the sampler. It keeps the sampler's switch charge off the tank and sets the amplitude that the sampler sees, which is the amplitude term of the loop gain. Core A's buffer drives the main sampler and its dummy. Core B carries a second, identical buffer into a copy of the sampler, so both cores see the same input network and both buffers the same load.

## Design

The ports sit at 0.6 to 0.9 V and swing about 1.5 V differential peak, far more than the stage needs. Each input is AC-coupled through 50 fF onto the gate of an nfet_01v8_lvt pair (30/0.15 µm), so the gates see about 0.6 of the port swing and the pair switches fully at every corner.

The pair runs at 1.2 mA, mirrored twelve times from the 100 µA reference, with an lvt cascode and 1 kOhm poly loads to vdd. The cascode keeps the sampler's kicks off the pair's drains. The drains sit near 1.3 V, which would leave the sampler's NMOS switches (gate at vdd) no overdrive, so the outputs are AC-coupled through 290 fF and re-biased through 22 kOhm. One poly string sets the cascode gate, the pair gate and the output common mode at 0.75, 0.6 and 0.425 of vdd, so these follow the supply and not the process. The sampler's switching pulls the output common mode about 40 mV below the string's tap.

The sampler's 75 fF, seen through the coupling cap, limits the swing at 4.8 GHz more than the load resistor does. The swing therefore follows the tail current more closely than the product of current and load. The bias block gives each buffer a reference that is 80% constant-gm and 20% from the CTAT loop (ib_ssa and ib_ssb). Over the three corners that holds the swing within ±7%. The 59/41 mix of the other outputs left it 12% low at slow, and constant-gm alone held the corners within ±3% but doubled the spread at the temperature crossings.

The two new mirror pairs load the bias block's pg and pc lines with about 400 µm more gate. In the bias bench the settling after enable went from 0.46 to 0.78 µs at typical, inside the 2 µs that start-up allows for the bias.

A fixed 37 fF MIM trim on each input brings the port load back to what the sampler presented (see ss_buffer_port_load.md).

## Ports

| port | use |
|---|---|
| inp, inn | oscillator ports, AC-coupled |
| outp, outn | to one ss_sampler (main and dummy), common mode about 0.7 V |
| ibias | 100 µA sunk into an NMOS diode, from ib_ssa or ib_ssb |
| vdd, vss | supply |

## Results

ss_buffer bench (`signoff sim signoff/tobrin.toml ss_buffer --corner ...`), schematic, with the bias block's ib_ssa as reference, a 4.8 GHz tank source of 1.47 V differential peak on the ports and one ss_sampler clocked at 160 MHz as load. The swing is read between the clock edges, because each edge puts a short kick on the outputs. Isolation is the port voltage for an AC current into the outputs, against the same current into the ports, at 4.8 GHz, the worse of the differential and common-mode cases.

| run | swing (mV diff peak) | output common mode (mV) | isolation (dB) | supply (mA) | input capacitance (fF) |
|---|---|---|---|---|---|
| typical | 424 | 717 | 47.3 | 1.16 | 65.8 |
| slow | 391 | 667 | 48.2 | 1.10 | 73.8 |
| fast | 450 | 753 | 46.2 | 1.24 | 58.4 |
| slow at -40 °C | 296 | 670 | 49.6 | 0.82 | 73.7 |
| fast at 125 °C, 1.71 V | 556 | 683 | 44.1 | 1.58 | 58.5 |

The differential isolation is about 54 dB at every corner, and the common-mode path is the weaker one. The input capacitance is mostly the trim, so it moves with the MIM corner as the banks do.

The swing is held over the three corners but not over the crossings, where process and temperature no longer cancel (-30% at slow and cold, +31% at fast, hot and low supply). The bias block has no reference that tracks the poly resistors and is flat in temperature, which is what the buffer would need there. The loop gain at the crossings must therefore be checked with these figures.

By hand at typical, with port swings of 0.99, 1.36 and 1.54 V differential peak, the output swing was 420, 431 and 434 mV with constant-gm bias, so the stage limits over the cores' own amplitude range.
