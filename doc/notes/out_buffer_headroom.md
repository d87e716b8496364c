# Output buffer tail headroom

The buffer is two CML stages. The input pair (xm1, xm2, nfet_01v8_lvt 8/0.15 µm) is AC-coupled through 100 fF MIM capacitors and biased from a poly divider. Its tail is mirrored ten times from the 100 µA ibias diode. The second stage (xm3, xm4) runs at 3 mA into 200 Ω poly loads and drives the serializer input directly.

## Failure met

In the first cut the divider set the input gates to 1.0 V and the pair was 6 µm wide. The pair needed 0.81 V of VGS at 1 mA, so the first tail node sat at 0.19 V and xmt1 fell into triode. Stage 1 carried 0.75 mA instead of 1 mA. We raised the gate common mode to 1.1 V (xrd1 shortened to 18 µm) and widened the pair to 8 µm. The tail node now sits at 0.30 V at typical, 0.23 V at slow and 0.40 V at fast (buffer bench).

## Results

Buffer bench, schematic, 4.8 GHz drive of 0.3 V peak on each side through 200 Ω, ibias from an ideal 100 µA source:

| run | out_swing_mvpp | buffer_current_ma | input_cap_ff |
|---|---|---|---|
| typical | 868 | 4.00 | 15.8 |
| slow | 843 | 3.84 | 15.7 |
| fast | 761 | 4.06 | 15.7 |
| slow at -40 °C | 1074 | 3.93 | 16.2 |
| fast at 125 °C, 1.71 V | 615 | 3.97 | 15.4 |

By hand we also ran 0.6 V peak drive (963 mVppd at typical, 830 at fast) and 78 µA of ibias at slow and -40 °C (841 mVppd), which is what the bias block gives there.

input_cap_ff is the small-signal capacitance of one input at 4.8 GHz under differential drive. With ibias tied to vss, as in a dummy, it drops to 11.3 fF at typical.
