# Test cases

The `.txt` tables in this folder are generated. They are written by ngspice from the deck of the same name (`.cir`), and `make_cases.sh` runs every deck again. The tables are read by the tests in `tests/test_*.py` as real `wrdata` output.

| table | deck | contents |
|---|---|---|
| sine_rc.txt | sine_rc.cir | 4.8 GHz sine of 0.5 V peak (v(a)), the same after an RC lag of 30° (v(x1.mid)), and the current of a 1.8 V source into 1 kΩ (i(vdd)) |
| two_tone.txt | two_tone.cir | 4.8 GHz carrier of 1 V peak plus a 10 mV tone at 6.4 GHz (-40 dBc) |
| sine_multiscale.txt | sine_multiscale.cir | a short sine written without `wr_singlescale`, so the time column is repeated |
