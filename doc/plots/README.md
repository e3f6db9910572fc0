# Datasheet plots

The datasheet's plots are drawn by the scripts in this folder from runs made outside CI. Every
script is run by hand from any folder, names the command behind its run in its first lines, and
stops with an error when a run folder, a file or a value is missing. They need gnuplot, which
`.ci/run` does not install (`apt-get install gnuplot-nox` on Debian).

| plot | script | run it reads |
|---|---|---|
| `doc/rneg_freq.png`, −R against frequency in each range at the five corners | `bash doc/plots/rneg_freq.sh` | `signoff sim signoff/punkel.toml rneg_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/plots/rneg` |
| `doc/ripple_phase.png`, edge shift against ripple slot for the 32 and 16 MHz crystals | `bash doc/plots/ripple_phase.sh` | `make ripple-phase CORNER=ss_cold` and `make ripple-phase CORNER=ss_hot` (the tables `build/ripple_phase/CORNER.table`) |
| `doc/startup.png`, the model's swing against time for h32, h16, l8 and l4 | `bash doc/plots/startup.sh FOLDER` | `make model`, then `bash doc/plots/startup.sh build/model/spec/model/tt` |

The −R and ripple plots come from runs with punkel_gm extracted (`make layout`) and every other block
as a schematic. The rneg_sweep bench is the negr bench's set-up (3 pF shunt capacitance, 1 pF
pads, slicer latch balanced) with an AC sweep from 1 to 60 MHz in range H and 1 to 20 MHz in
range L. Its −R at 32 and 8 MHz agrees with the negr bench's balanced figure to within 0.01 Ω at
every corner (negr run over the same five corners into `build/plots/negr_check`). The red dashed
line is three times the range's worst ESR, and the dot is the specification's limit at its
frequency. The bench also prints the peak −R and its frequency, and the highest swept frequency
at which −R still reaches the red line (reach_hz_h, reach_hz_l).

The ripple plot has one point for each of the four ripple delays that `benches/phase_sweep.sh`
runs. A slot moves the ripple by 0.78 ns on the 32 MHz crystal and 1.56 ns on the 16 MHz one.

`doc/startup.png` comes from the model bench at tt (`make model`, which writes the harness's
CSVs into `build/model/spec/model/tt`). Its block runs take punkel_gm extracted and the other
blocks as schematics, as in CI. The script's own test input is the made-up CSVs in
`tests/cases/startup/`:

```
bash doc/plots/startup.sh tests/cases/startup build/plots/startup_test.png
```
