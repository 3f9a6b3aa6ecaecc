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
transistor deck for ten reference cycles near the lock point. The check run does not start yet,
because the divider's operating point does not converge in the whole deck.

## 2. Results

The table gives each figure with its corner and the run that made it. Every figure is from the
schematic (no layout is extracted yet) and comes from `signoff sim` of the named bench.

RESULTS_TABLE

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
