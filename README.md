# lna2460

lna2460 is a concurrent 24/60 GHz low-noise amplifier for a millimetre-wave receiver, delivered as
hard IP on IHP SG13G2. It amplifies both bands at once and rejects 40 GHz by at least 20 dB below
the weaker band, while its supply is shared with the chip's digital baseband. Two npn13G2 cascodes
carry a dual-band collector load each. A series L-C notch at each cascode node shorts the stop band
to ground where the node impedance is only 1/gm of the common-base device, and the traps in the
loads add zeros of their own. The four resonators are staggered around 40 GHz, which keeps the
rejection through the capacitor corners. Every circuit is an ngspice subcircuit in cells/, one
block a file.

```
                       vcc (shared with logic)
                        |                 |
  iref -->[ bias ]--RC--+---------+       +----------------+
            |             base1   |            base2       |
  rfin -->[ input ]-->[ cascode1 ]--c1-->[ interstage ]-->[ cascode2 ]--c2-->[ output ]--> rfout
          DC block,    |x1  |vr1                            |x2  |vr2          L-section,
          shunt L-C,  [notch1] [load1]                     [notch2] [load2]    DC block,
          Lb, Le      42 GHz   24/60 GHz,                   47 GHz   24/60 GHz,  shunt coil
                               trap 40 GHz                           trap 32 GHz
```

## Ports and results

The ports, operating conditions, every result at every corner with its source, the model and the
rules for integrating the block are in the lna2460 datasheet. Every row runs on the drawn core. In
the main run, `signoff run signoff/lna2460.toml`, lna_core is the netlist that signoff extracts
from build/gds/lna_core.gds, and the networks around it (coils, matching, notches and loads, which
are never drawn) are schematic. The core's own run, `signoff run signoff/lna2460_core.toml`, checks
DRC (the kit's KLayout deck), LVS (Magic and netgen) and extraction. It catches the planted
unconnected emitter in LVS and runs the main function with the extracted core at every corner.

## Model

model/lna2460.sv is a real-number SystemVerilog model for top-level chip simulation. It carries the
24 GHz and 60 GHz signals, the 40 GHz interferer and the supply ripple as amplitudes, and gives each
band's output from the gain, noise and supply coupling of the two stages in cascade. Its parameters
come from the model bench (benches/model.py), which simulates each stage with its networks as a
two-port at the corner, writes the parameter file, runs the model in Icarus and compares its 24 GHz
gain with the whole chain on the extracted core. The IP has no logic, so no synthesis flow applies
and there is no netlist or timing to sign off.

## Running it

The project needs the sign-off command `signoff`, ngspice, KLayout, Icarus Verilog and the IHP
SG13G2 kit under `$PDK_ROOT`, as installed on the project's machines. `signoff` judges every limit
row over the corners and the mismatch run. Only a last line of SIGNOFF PASS is signed off. While
rows stand in signoff/pending its last line is SIGNOFF OPEN, which CI accepts, and SIGNOFF FAIL
fails CI.

```
make setup    # Python packages for the benches, tests and plots
make test     # pytest, then signoff run on each configuration
```

`make test` also runs the model's self-checking Icarus bench (tests/model_check.sv) through
pytest. `make layout` draws the core into build/gds with the kit's PCells (layout/core.py) and
prints the drawn length of every route and bypass return that cells/lna2460.sp holds as an inductor.
The signoff targets build it first, and no GDS is committed. `make sim` prints the main benches at
typical, `make studies` runs the study sweeps into doc/studies.md and `make crossed` runs the
crossed corners into doc/crossed.md. `make plots` redraws the datasheet's plots, `make coils`
rewrites its coil table and `make datasheet` rewrites its result table from the last signoff run.
`bash .ci/run` is what CI runs. It took 103 s on 8 cores in a fresh clone, most of it in the two
`signoff run` calls.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, with the top level lna2460.sp |
| benches/ | ngspice decks, one analysis each. figures.py turns their data into figures and runner.py runs one bench through signoff. study.py runs the study sweeps, crossed.py the crossed corners, and model.py with its decks is the model bench |
| model/ | lna2460.sv, the real-number model |
| layout/ | core.py, which draws lna_core, and picture.py, which draws doc/core.png |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest cases and the model's Icarus bench, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, study and crossed-corner results, plots, the picture of the core, and the scripts that write the datasheet's tables and plots |

## License

Apache License 2.0, as the kit (LICENSE).
