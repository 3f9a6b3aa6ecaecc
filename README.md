# letdiv

letdiv is the clock IP of a DRAM PHY on IHP SG13G2. A sub-sampling PLL locks an 8 GHz npn13G2 LC
VCO to a 320 MHz reference (N = 25). A 50%-duty CML divide-by-5 gives the 1.6 GHz clock, using the
XOR and divide-by-2.5 technique of The Design of High Performance CMOS Odd Divider (Gao and Li, Acta
Electronica Sinica, 2004, sections 2 and 3). A matched copy of that divider gives a strobe delayed by
k x 62.5 ps (k = 0 to 9).

```
 ref 320 MHz ──┬──────────────────────► sampler ──► gm_pump ──┐
               │                           ▲                   ▼
               │   band[3:0] ──► vco ──► vco_buffer        loop_filter ──► vtune to vco
               │                            │                  ▲
               │                            ▼                  │
               │                         divider ──► cml2cmos ─┼──► clk_out, strobe_out (1.6 GHz)
               │                            │ 1.6 GHz CML      │
               │                            ▼                  │
               ├──────────► pfd ◄── cml2cmos ◄── fll_divider   │
               │             │ up, down ──► fll_pump ──────────┘
               │             └ inner and outer window flags
               ▼
            control logic (not built yet)
 bias: bandgap-referenced PTAT mirror and preset ladder feeding every block
```

## 1. Status

Every analog block is a hand-written transistor subcircuit under `spice/`, and the sub-sampling loop
closes and settles at the typical corner. The control logic, the C++ loop model, the divider layout,
the OpenROAD flow, the fault entries and the datasheet are not built yet. `signoff/pending` lists them
with every row that is not met, and `make check` prints that list.

The whole transistor deck costs far more than 30 minutes of CPU a corner to settle, so the loop bench
runs the specification's two runs in its place. The settling run replaces the oscillator and the
divider chain with behavioural stand-ins fitted to the transistor deck at the same corner
(`bench/standins/`), with every other block on transistors. The check run simulates the whole
transistor deck for ten reference cycles near the lock point. It runs at the fast corner, where it
shows the FLL clock at 25.009 VCO periods, a gm pump current that opposes the held phase error (held
-134 mV, drop across the filter switch +0.17 mV) and 71.5 mW from both supplies (532 s of CPU for
13 reference cycles, about 8200 s scaled to the settling run). At typical and slow it stops with an
ngspice error in its first steps, because of the divider chain's DC state, so the power row has no
typical figure yet.

## 2. Results

The table gives each figure with its corner and the run that made it. Every figure is from the
schematic (no layout is extracted yet) and comes from the named bench in a whole `signoff run` of
`make check` on a clean clone.

| Row | Limit | Typical | Slow | Fast | Run | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency (band 0, 0.3 V) | 7.8 GHz or less | 7.287 GHz | 6.898 GHz | 7.717 GHz | vco bench | met |
| VCO highest frequency (band 15, 0.9 V) | 8.2 GHz or more | 8.774 GHz | 8.290 GHz | 9.244 GHz | vco bench | met |
| Least overlap of adjacent bands | 1 MHz or more | 168 MHz | 99 MHz | 228 MHz | vco bench | met |
| Settled phase error, last 40 reference cycles | 2 ps or less | 0.59 ps | 1.89 ps | 0.29 ps | loop bench, settling run | met |
| Phase error at the start of the loop run | 20 ps or more | 27.1 ps | 39.8 ps | 19.4 ps | loop bench, settling run | met at typical and slow, missed at fast |
| Clock duty under mismatch | 50 +- 1.5% | not measured | not measured | not measured | divider bench (no operating point) | pending |
| Strobe delay error, worst code, under mismatch | 6 ps or less | not measured | not measured | not measured | divider bench (no operating point) | pending |
| Power at typical | 100 mW or less | not measured | | (71.5 mW) | loop bench, whole-deck check run | pending |
| Loop bandwidth, relock, jitter, model agreement | as specified | | | | C++ model (not built) | pending |
| Reference spur | -40 dBc or less | | | | spur bench (not built) | pending |
| Logic bench, reset test, flow slack and violations | as specified | | | | logic and flow (not built) | pending |

The settling run starts with its first sample 10 ps ahead of a tank crossing and preset vtune, with
the gm pump code chosen from the fitted K_VCO (code 7 at typical), and runs 200 reference cycles
(630 ns, 1476 s of CPU at typical). Its lock error is the largest distance of the last 40 samples
from the mean of the last 8, and it still drifts by -5 ps/us at the end of the run at typical. The
transient of that run at typical is `doc/plots/lock_transient.png`, and the VCO tuning curves at
typical (by-hand deck `bench/vco_curves.spice`) are `doc/plots/vco_tuning.png`.

## 3. Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | the loop bench at the typical corner, printing its figures |
| `make check` | unit tests, then `signoff run signoff/letdiv.toml` |

Other targets are `make vco` and `make divider` (one bench at the typical corner), `make bringup` (the
loop with blocks swapped to transistors one at a time, against behavioural blocks in
`bench/bringup/`), `make tables` (the sizing tables) and `make plots` (needs matplotlib from PyPI).

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of
this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`. ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT` are also taken from the machine. `.ci/run` installs make, g++, python3 and gawk from
Debian's packages and runs `make check`.

## 4. Repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, the coil model and the top level `letdiv.spice` |
| `bench/` | ngspice benches of signoff and their scripts; `bench/standins/` holds the fitted stand-ins of the settling run, `bench/bringup/` the behavioural bring-up |
| `tools/` | the C++ measurement program and the strobe code table with its event model |
| `tables/` | the sizing-table generator and the tables it wrote |
| `tests/` | unit tests; `tests/cases/` holds inputs the project writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
