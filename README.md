# letdiv

letdiv is the clock IP of a DRAM PHY on IHP SG13G2. A sub-sampling PLL locks an 8 GHz npn13G2 LC
VCO to a 320 MHz reference (N = 25). A 50%-duty CML divide-by-5 gives the 1.6 GHz clock, using the
XOR and divide-by-2.5 technique of The Design of High Performance CMOS Odd Divider (Gao and Li, Acta
Electronica Sinica, 2004, sections 2 and 3). A matched copy of that divider gives a strobe delayed by
k x 62.5 ps (k = 0 to 9).

The reference must be a 320 MHz clock of 50% duty. The sampler holds on the reference's falling
edge and the PFD compares rising edges, so 1% of duty error moves the sub-sampling lock point by
31 ps against the PFD windows, whose outer half-width is 45 ps at fast (schematic, model bench
PFD run of `make model-params`). A duty error
of a percent or two was seen to stop lock at the fast corner: with the model's lock point moved by
31.25 ps for each percent, a reference 1.5% or 2% off in duty, either way, never reached lock at
fast, and 2% off never at typical either (model, `letdiv-model coldstart` by hand on the committed
parameters). No run of the project has shown a duty tolerance.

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
            control logic (rtl/, SystemVerilog) ◄── FLL count, window flags, vtune_dac compare
 bias: bandgap-referenced PTAT mirror and preset ladder feeding every block
```

## 1. Status

Every analog block is a hand-written transistor subcircuit under `spice/`, the control logic is
synthesisable SystemVerilog under `rtl/`, and `model/` holds the event-driven C++ loop model built
around the Verilated logic. The model takes every parameter from block runs of the transistor
subcircuits at the same corner (`bench/model.sh`), and the logic's self-checking bench closes the
logic's loops around it at each corner's committed parameters (`model/params/`).

The whole transistor deck costs far more than 30 minutes of CPU a corner to settle, so the loop bench
runs the specification's two runs in its place. The settling run replaces the oscillator and the
divider chain with stand-ins fitted to the transistor deck at the same corner, with every other block
on transistors, and starts 33 ps from its own lock point, which a short stand-in run finds first. It
is checked every 16 reference cycles from cycle 160 and stops once two successive 40-cycle windows
drift less than 2 ps/us, or at 320 cycles. The check run simulates the whole transistor deck for ten
reference cycles near the lock point. It starts from the state at the end of a 500 ns supply ramp of
the same deck, with every node of the IP held except the tank, the VCO, the gm pump and the filter
capacitor, and the tank started by a 22.5 fC charge kick, as in the open-loop fit runs. The benches'
analysis lives in `bench/analysis/` (Python, standard library only) with its tests, so the bench
scripts only run simulations in order.

The model bench judges bandwidth, jitter and relock at the lock point that the logic's own
calibration reaches at each corner and at every band that the keep rule accepts there, and prints
the worst. Relock is judged at the measured PFD offset and at both ends of its plus or minus 10 ps
budget, with the held error taken from the vtune_dac bench's ten-seed figures.

The PFD's windows are centred on the sub-sampling lock point through the divider chain. At lock the
tank crosses one sampler delay after the reference's falling edge, and the divided edge reaches the
PFD the chain's delay later, modulo one VCO period. The top level clocks the divider on the VCO's
falling crossings, which takes up the half VCO period between the falling edge and the rising one
that the PFD compares at 50% reference duty, and a delay of 261 ps at typical (357 ps at slow,
193 ps at fast) in the PFD's reference input follows the chain's delay over the corners (schematic,
by-hand run from the pin to the flip-flop's clock). The chain's delay, from the tank to the FLL
clock at the PFD, comes from the loop bench's check run and is typed into
`bench/model/pfd_chain.txt`, which the model bench reads (row pfd_lock_offset); the loop bench's
row pfd_chain_table holds the table to the check run. A window flag keeps the previous cycle's
decision near the windows' edges, so the model bench takes the windows as a locked loop sees them,
at steady offsets: each offset of the divided edge is held for two cycles after a reset of the PFD
and the second cycle's flags are read (row pfd_steady_flags counts offsets whose two cycles
differ). There the lock point sits 0.44, -3.71 and 0.01 ps from the windows' centre at typical,
slow and fast, and the half-widths are 27/60, 39/84 and 21/45 ps (inner/outer; schematic, model
bench PFD run of `make model-params`, 6 ps steps). The lock point is taken at the sampler's held
zero; the loop bench's settling run, with its stand-in buffer, settles 5.2, 4.8 and 7.3 ps later
(schematic, clean-clone `.ci/run`; design failure note 6.44).

In standby the VCO and vco_buffer switch off their tails alone. Their mirrors and the varactor's
gate reference run on from the PTAT core, and a unity-gain follower drives the varactor gates'
resistors, so the charge that the gates take when the tank starts is returned within tens of
nanoseconds. The model bench runs the wake on transistors (bias, coil, VCO, buffer and its loads,
from a settled standby at the calibrated band and vtune) for a microsecond and reads the frequency
in eight windows against the same run's last, 1000 to 1040 ns after the wake. The tank is within
0.75, 1.24 and 1.02 MHz of its settled frequency from 50 ns on and within 0.12, 0.21 and 0.92 MHz
from 100 ns on at typical, slow and fast (schematic, model bench wake run of `make model-params`).
The model's relock takes that error after every wake, held at its last value. At fast the tail
switch's step at a wake leaves the tank about 1 MHz low from 50 to 150 ns, and relock misses its
limit there by 6.3 ns at the +10 ps end of the PFD offset budget (pending relock). At the measured
PFD offset the model relocks in at most 643.8, 828.2 and 534.4 ns at typical, slow and fast, so
the relock row is set by the budget's ends (model, `letdiv-model relock` on the parameters of
`make model-params`).

The landed divider has no DC state of its own, and its bench no longer holds its nodes through the
operating point. By hand at seed 1 no operating point was found at typical and slow, even by the transient
fallback, and source stepping found one at fast. A run that needs the fallback gives no figure. It missed its
rows when it was held, and took 245 to 533 s on one core a run,
so `make check` stays over its 150 CPU-minute budget. A rebuild of the divider to the plan's release
scheme (release flip-flop, ten-latch chain with taps one VCO period apart, a hold from the logic, a
DC state from reset) divides at all ten fast seeds with 48.96 to 50.55% duty and puts every code
within 11.8 ps of k x 62.5 ps there (signoff sim, fast, schematic), but its operating point falls
back at every slow seed, and its copy can run one count early from a race in its first cycle.
The rebuild is not adopted and is the next piece of work (design failure notes 4.14 to 4.44).
DC-coupled, edge-coupled and reworked AC-coupled clock receivers missed their matching budget, and
the last of them stopped the whole-deck check run's supply ramp at fast, so none is adopted (notes
6.21 to 6.43).
At the slow and cold crossing of the specification's ranges (ss, vdd 1.14 V, vcc 3.135 V, -40 C),
where the main job and the loop bandwidth row still bind, the built blocks fail. The clock receiver
stops there: with the divider driven at 8 GHz at the VCO's amplitude, the top level's receivers and
100 fF on each output, the divider's CML clock and strobe run at 1.6 GHz with about 170 mV of
differential swing, but clk_out stays high from 37 ns to the end of a 160 ns run and strobe_out has
no edge (the FLL's own receiver, at 320 MHz, works there). The sampler's hold does not settle within
a reference cycle: in the model bench's clocked run the held value keeps most of the previous
cycle's sample, stepping 8.5, 7.2, 6.1 and 5.0 mV on successive cycles at one phase against a carry
of 0.14 at typical, the pump current does not settle in its second segment, and the bench stops on
its own checks (its filter fit also misses by 6% against 5%). The model therefore shows no loop
bandwidth there, and a transistor loop run there identified about 2.4 to 2.9 MHz, at or under the
2.8 MHz floor. At the fast and hot crossing (ff, vdd 1.26 V, vcc 3.465 V, 105 C) the loop
bandwidth fails its row: a transistor loop run there, at the band and pump code that the logic
picks, read the closed-loop -3 dB frequency over the 5.2 MHz ceiling. The phase detector's gain is
higher there than at the fast corner's -40 C, and the pump code follows K_VCO alone, so the loop
gain rises when hot. The model bench runs the three corners only. These are by-hand runs on the
schematic, and all three items stand as failing in `signoff/pending` (corner_crossings).
vtune_dac, the standby ladder, has its own bench but is not yet placed in the top level, because its
switch tree would triple the cost of the whole-deck runs. The divider layout, the OpenROAD flow, the
spur bench, two of the four fault entries and the datasheet are not built yet. `signoff/pending`
lists them with every row that is not met, and `make check` prints that list.

## 2. Results

The table gives each figure with its corner, the run that made it and its source. Figures marked
schematic come from ngspice runs of the transistor subcircuits (no layout is extracted yet), and
figures marked model come from the C++ loop model on parameters measured from those subcircuits.
The loop bandwidth is the closed-loop -3 dB frequency of the phase transfer. The same model's
open-loop unity-gain frequency, which some texts also call the loop bandwidth, is 2.37, 2.25 and
2.48 MHz at typical, slow and fast at the judged band (model, model bench in the clean-clone
`.ci/run`).

| Row | Limit | Typical | Slow | Fast | Source and run | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency (band 0, 0.3 V) | 7.8 GHz or less | 7.244 GHz | 6.842 GHz | 7.675 GHz | schematic, vco bench | met |
| VCO highest frequency (band 15, 0.9 V) | 8.2 GHz or more | 8.767 GHz | 8.289 GHz | 9.247 GHz | schematic, vco bench | met |
| Least overlap of adjacent bands | 1 MHz or more | 209.6 MHz | 160.0 MHz | 265.1 MHz | schematic, vco bench | met |
| Band coverage margin (project row) | 0 MHz or more | 76.3 MHz | 25.5 MHz | 126.4 MHz | schematic, vco bench, keep margin of 13 counts | met |
| Lock band drift, -40 to 105 C | sets the keep margin | 14.5 MHz | 13.0 MHz | 16.7 MHz | schematic, vco bench | keep margin 25.4 MHz |
| K_VCO at the lock point | | 735 MHz/V | 653 MHz/V | 792 MHz/V | schematic, vco bench | |
| Bias start-up (project row) | 1000 ns or less | 168.8 ns | 223.8 ns | 129.6 ns | schematic, bias bench | met |
| VCO frequency 100 to 120 ns after a wake against the same run 1000 to 1040 ns after it (project row) | 2 MHz or less | 0.058 MHz | 0.206 MHz | 0.916 MHz | schematic, model bench wake run (`make model-params` at each corner) | met |
| Loop bandwidth, closed-loop -3 dB of the phase transfer, worst kept band | 2.8 to 5.2 MHz | 4.233 MHz | 4.113 MHz | 4.379 MHz | model, model bench at the calibrated lock point and every kept band (signoff sim at each corner) | met |
| Lock point from the PFD windows' centre through the divider chain (project row) | -10 to 10 ps | 0.44 ps | -3.71 ps | 0.01 ps | schematic, model bench PFD run at steady offsets in 6 ps steps (`make model-params`) with the check runs' chain delay of `bench/model/pfd_chain.txt` | met |
| PFD offsets whose two cycles after a reset give different flags (project row) | 0 | 0 | 0 | 0 | schematic, model bench PFD run (`make model-params`) | met |
| Chain delay of the check run, tank to the FLL clock at the PFD, folded; held to `bench/model/pfd_chain.txt` (project row) | within 2 ps of the table | 23.51 ps (0.03 ps off) | 95.84 ps (0.01 ps off) | 92.46 ps (0.03 ps off) | schematic, loop bench check run | met |
| Relock from standby, worst of the PFD offset at -10 ps, measured and +10 ps | 1000 ns or less | 843.8 ns | 871.9 ns | 1006.3 ns | model, `letdiv-model relock` on the parameters of `make model-params` with the wake run's frequency error, held DAC error from ten vtune_dac seeds of the vdd ladder | missed at fast |
| Integrated jitter at 1.6 GHz (estimate) | 1.5 ps or less | 0.366 ps | 0.458 ps | 0.324 ps | model, model bench, worst kept band | met |
| Settled phase error, last 40 cycles | 2 ps or less | 0.143 ps | 0.091 ps | 0.155 ps | schematic, loop bench settling run (signoff sim at each corner) | met |
| Phase error at the start of the run | 20 ps or more | 28.72 ps | 28.44 ps | 28.99 ps | schematic, loop bench settling run (signoff sim at each corner) | met |
| End drift of the settling run (project row) | 2 ps/us or less | 0.71 ps/us | 0.64 ps/us | 0.60 ps/us | schematic, loop bench settling run (signoff sim at each corner) | met |
| Pump code before limiting (project row) | 0.5 to 14.5 | 4.14 | 5.66 | 7.38 | schematic, loop bench | met |
| Model against the settling run | 20% or less | 7.43% | 5.72% | 18.39% | model and schematic, loop bench (signoff sim at each corner) | met |
| Power at typical | 100 mW or less | 70.98 mW | 70.06 mW | 71.90 mW | schematic, loop bench check run | met |
| Check run: ran, sign, FLL count | 1, 1, 25 +- 0.01 | 1, 1, 25.0011 | 1, 1, 25.0033 | 1, 1, 25.0002 | schematic, loop bench check run | met |
| Clock duty under mismatch, 3 sigma of ten seeds | 50 +- 1.5% | 47.65 to 53.06% | 47.33 to 54.28% | 47.45 to 53.07% | schematic, divider bench from held start states, since removed | pending |
| Strobe delay error under mismatch | 6 ps or less | no code-0 edge | no code-0 edge | 246.9 ps in seed 8, no code-0 edge in the others | schematic, divider bench from held start states, since removed | pending |
| Logic bench failures (54 cases) | 0 | 0 | | | model with the RTL, logic bench | met |
| Calibration-failure cases raising cal_fail | 1 or more | 2 | | | model with the RTL, logic bench | met |
| Unknown outputs after reset | 0 | 0 | | | Icarus, reset test | met |
| vtune_dac held error against the ratiometric ideal, mean + 3 sigma of ten seeds | 2.35 mV or less | 0.81 mV | 2.01 mV | 0.88 mV | schematic, vtune_dac bench, signoff sim with ten samples | met |
| vtune_dac top-code drift -40 to 105 C, and worst step, mean + 3 sigma | 2.35, 2.6 mV | 0.709, 2.442 mV | 0.694, 2.324 mV | 0.741, 2.562 mV | schematic, vtune_dac bench, signoff sim with ten samples | met |
| vtune_dac comparator 3-sigma threshold, ten seeds | | 1.87 mV | 1.15 mV | 2.74 mV | schematic, vtune_dac bench, signoff sim with ten samples | taken into relock |
| vtune_dac comparator, 1 LSB decision | correct | correct | correct | correct | schematic, vtune_dac bench | met |
| Reference spur | -40 dBc or less | | | | spur bench (not built) | pending |
| Flow slack and violations | as specified | | | | flow (not built) | pending |

The table's rows, but for vtune_dac, come from the clean-clone `.ci/run` of the present circuits, benches and model: SIGNOFF OPEN, 29 of 36 items
passed, the other seven in `signoff/pending`, and both faults caught. Its model rows equal those of
`make model-params`. `make check` took 307.8 CPU-minutes (about 68 minutes on eight cores) against
its 150 CPU-minute budget. The model bench took 1,133, 1,147 and 1,446 s of characterisation CPU
at typical, slow and fast, of which the wake run took 836, 828 and 1,057 s and the PFD run 136,
144 and 173 s, and the faults check runs it again; the loop bench took 1,179, 1,289 and 1,334 s.
The table's vtune_dac rows come from the ten-seed runs they name. The whole `signoff run` of `make check` on a clean clone
gives every row at every corner, and its report (`build/signoff/letdiv/`) is the reference.

The committed parameter files (`model/params/`, written by `make model-params` from the same block
runs as the model bench) give a model cold start that locks in 181.6, 181.6 and 136.8 us of simulated
time at typical, slow and fast, in 0.06 to 0.09 s of CPU (model, `letdiv-model FILE coldstart` by
hand). The model's jitter estimate takes the VCO's noise from its impulse sensitivity (kicks in one
transient) and device noise, and the sampler's and pump's from .noise at their bias points, all
shaped by the model's transfer functions. The plots are `doc/plots/vco_tuning.png` (tuning curves,
schematic, typical), `doc/plots/lock_transient.png` (settling run), `doc/plots/phase_noise.png` and
`doc/plots/coldstart.png` (model, typical), made by `make plots`.

## 3. Control logic

The logic runs on the 320 MHz reference with an asynchronous active-low reset. Its plan constants
(search and keep windows, keep margin, edge allowance, K_VCO taps, pump table and lock count) are
stated once in `tools/plan/generate.py`, which writes the RTL package, the model header and the
benches' constants. After reset the logic counts the FLL divider's output against 256 reference
cycles in a binary band search, and keeps a band only if 4096-cycle counts at 0.4 and 0.8 V bracket
8 GHz by 13 counts (25.4 MHz, 20 MHz of drift and 2 counts of error) each way. It counts once more at
0.6 V to find the half of that range holding the lock, and counts K_VCO between the taps either side
of the lock voltage interpolated on that half, with the lock tap held to 0.5 to 0.7 V so that both
taps stay inside 0.4 to 0.8 V. The pump code comes from a table of sixteen codes nine to an octave,
centred on 568 MHz/V, and a K_VCO outside the table means the band is not kept and the next band is
tried. The logic then presets vtune, releases the dividers on a reference edge and the PFD midway
between reference edges, and runs the FLL until the inner window has held for 8 cycles. The FLL stays
on for 96 more cycles with the inner window clear, so that its last pulses have left the filter
before the gm pump takes over. Lock follows after 64 clear cycles and a 256-cycle count of the FLL
clock of 256 plus or minus 1. The count is cleared from the reference domain at each window's start,
read 8 cycles after its end and repeated every 4096 cycles while locked, so a stopped divided clock
reads as loss of lock. The PFD's flags read as set until a comparison has completed, and both enter
the reference domain through two-flop synchronisers. The outer flag on 4 of any 16 cycles is loss of
lock, and no relock within 3200 cycles restarts calibration. Standby from lock stores the band and an
8-bit vtune code by a successive-approximation search with vtune_dac's comparator (registered once),
196 cycles a bit, and holds vtune from the DAC through tap code 7. Standby from any other state stores
nothing and wakes into a full calibration, and a request withdrawn during the store returns to lock.

The strobe copy is driven by strobe_hold, strobe_request and chain_enable. The hold is high at reset,
through calibration, acquisition and standby and across every code change, and the request rises only
after the hold has fallen with the chain powered. The landed divider still has the single release
input of its first design, high where the logic has strobe_hold low and strobe_request high (section 1).

The register map is given in the next table.

| Address | Register | Access | Content |
|---|---|---|---|
| 0 | band | read | [3:0] band in use |
| 1 | strobe code | read, write | [3:0] code; a write of 10 to 15 is refused, sets the code error bit and keeps the old code |
| 2 | pump code | read | [3:0] gm pump code |
| 3 | status | read, write 1 clears bits 1 and 4 | 0 lock, 1 loss_of_lock, 2 cal_fail, 3 ready, 4 strobe code error, 5 standby |
| 4 | control | read, write | [0] standby request, ORed with the standby pin |
| 5 | held vtune code | read | [7:0] stored DAC code |
| 6 | K_VCO count | read | [7:0] count difference D, limited to 255 |
| 7 | none | read | 0 |

## 4. Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | the loop bench at the typical corner, printing its figures |
| `make check` | unit tests (tools, plan, analysis, model, reset faults), RTL lint and synthesis check, then `signoff run signoff/letdiv.toml` |

Other targets are `make vco`, `make divider`, `make bias`, `make vtune_dac`, `make fll_pump` and
`make model-bench` (one bench at the typical corner), `make logic` (the logic bench), `make reset`
(the Icarus reset test, non-zero on a failure), `make plan` (the generated plan constants),
`make model-params` (the committed model parameters, from block runs at the
three corners), `make bringup`,
`make tables` and `make plots` (needs matplotlib from PyPI).

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of
this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`. ngspice 45, Verilator 5, Icarus Verilog,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT` are also taken from the machine. `.ci/run` installs
make, g++, python3 and gawk from Debian's packages, runs `make check` and prints its CPU time.

## 5. Repository

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, the coil model and the top level `letdiv.spice` |
| `rtl/` | the control logic, one module a file, and its lint and synthesis rules |
| `model/` | the C++ loop model and the committed parameters of each corner |
| `bench/` | ngspice benches of signoff and their scripts; `bench/analysis/` the benches' analysis modules, `bench/model/` the model bench's block decks, `bench/standins/` the fitted stand-ins of the settling run, `bench/bringup/` the behavioural bring-up |
| `tools/` | the C++ measurement program, the strobe code table with its event model, and the plan constants' generator (`tools/plan/`) |
| `tables/` | the sizing-table generator and the tables it wrote |
| `tests/` | unit tests, the analysis tests, the logic bench, the reset test and the fault patches; `tests/cases/` holds inputs the project writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
