# trowelsize

trowelsize sizes the switched-capacitor blocks of an audio delta-sigma
modulator on IHP SG13G2 and carries each block through layout to sign-off. It
uses only the kit's thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos and
cap_cmim) at 3.3 V. The proving block is the charge-pump first integrator of a
third-order CRFB modulator with a 1.5-bit quantizer, OSR 128 and
fs = 5.12 MHz.

## The design

One design point, `designs/cp_integrator.toml`, holds every size. The
schematics in `cells/` and the layouts in `build/gds/` are generated from it
and from nothing else, so a change of size reaches schematic and layout
together. The capacitor sizes come from `trowelsize budget` (see the document
Budget), which sizes Cs from the noise sum and the behavioural loop and the
integrating capacitor from the scaled CRFB coefficients. The OTA's sizes
come from a hand calculation on the budget's targets (see the document OTA
ota_fd). No optimiser has run on them yet.

| Cell | What it is | Schematic | Layout |
|---|---|---|---|
| cap_array | the integrator's MIM array: six groups in common centroid, 140 active units of 0.5 pF (Cs 10 pF and Ci2 25 pF a side, a1 = 1/5), a ring of dummy units on VCM | cells/cap_array.spice | build/gds/cap_array.gds |
| input_pair | the OTA's hv NMOS input pair, interdigitated ABBA with dummy gates, in a closed ptap guard ring, from the kit's nmosHV, ptap1 and via_stack PCells | cells/input_pair.spice | build/gds/input_pair.gds |
| ota_fd | the fully differential two-stage OTA: NMOS-input folded cascode, class-AB outputs with RC Miller compensation, SC CMFB, with input_pair inside | cells/ota_fd.spice | not built yet |
| cp_integrator | the whole integrator: cap_array and ota_fd with the phase-1 and phase-2 switches, the bootstrapped Cs2 input switch, the DAC switches and their clock and select logic | cells/cp_integrator.spice | not built yet |
| quantizer | the 1.5-bit quantizer, schematic level only | not built yet | none |

### cap_array ports

| Port | Plate |
|---|---|
| CS1P_TOP, CS1N_TOP | top plates (TopMetal1) of Cs1, positive and negative side |
| CS1P_BOT, CS1N_BOT | bottom plates (Metal5) of Cs1 |
| CS2P_TOP, CS2N_TOP | top plates of Cs2 |
| CS2P_BOT, CS2N_BOT | bottom plates of Cs2 |
| CI2P_TOP, CI2N_TOP | top plates of Ci2 |
| CI2P_BOT, CI2N_BOT | bottom plates of Ci2 |
| VCM | both plates of every dummy unit |

### ota_fd ports

| Port | Net |
|---|---|
| VOUTP, VOUTN | outputs, VOUTP - VOUTN = A (INP - INN) |
| INP, INN | inputs |
| VCM | common-mode reference of the CMFB |
| IBIAS | 10 uA sunk into the cell |
| PHI1, PHI2 | CMFB clocks, PHI2 the integration phase |
| VDD, VSS | supply and ground |

### input_pair ports

| Port | Net |
|---|---|
| INP, INN | gates of the A and B fingers |
| DRP, DRN | drains of the A and B fingers |
| TAIL | common source, and the dummies' diffusions |
| VSS | substrate, guard ring and dummy gates |

## Setting up and running

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and these
tools on your PATH: ngspice, KLayout, Magic, Netgen, OpenVAF and `signoff`.
`signoff` is the project's sign-off command, and the project cannot be signed
off without it. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. Each creates `.venv` and
installs the Python packages that the code imports.

| Command | What it does |
|---|---|
| `make` | The main job. It renders the netlists and layouts from the design point, runs `trowelsize check-layout`, signs off both configurations and prints `signoff/pending`. |
| `make test` | What CI runs. It builds the layouts, runs `trowelsize check-layout`, recomputes the budget and fails if the design point no longer matches it, signs off both configurations and prints `signoff/pending` as `make` does, then runs the tests. It leaves the committed netlists as they are, and a test fails if they no longer match the design point. |

The Makefile sets `PDK=ihp-sg13g2` for every step, since the machine's default
kit is another one and ngspice would then look for its models in the wrong
place. Other targets are listed below.

| Target | What it does |
|---|---|
| `make netlist` | renders `cells/*.spice` from the design point |
| `make layout` | builds the GDS of the laid-out cells |
| `make check-layout` | runs the centroid and guard-ring proof |
| `make budget` | sizes the capacitors and the OTA targets and writes them into the design point |
| `make budget-check` | recomputes the budget and compares it with the design point |
| `make bench-loop` | times the vectorised loop against a plain per-sample loop |
| `make trend` | recomputes the reference report's noise-budget trend into `doc/` |
| `trowelsize bench CELL BENCH` | runs `benches/BENCH.sp` at the locked corners (`--corner`) or at a crossing outside them (`--crossing ff,125,3.0,wcs`), with `--samples N` mismatch samples and `-j N` workers, and prints every run's figures and a summary |
| `scripts/ota_noise_results.py` | runs the noise and ac benches at tt and ss_hot and writes `results/ota_fd_noise.toml`, the measured OTA that `trowelsize budget` checks the loop with |
| `scripts/op_report.py` | prints the operating point of every ota_fd device at the locked corners, at a crossing (`--crossing`) or at the OTA's five crossings (`--crossings`), names the tightest device, and fails below 50 mV of saturation margin |
| `scripts/second_simulations.py` | compares each kind of OTA figure at tt with a second simulation or a hand calculation (Second simulations) |
| `scripts/second_integrator.py` | compares the integrator's figures at tt with a second route: the ratio bench with the sum of the extracted capacitors, the linearity bench's gains with the charge pump worked by hand, the settling time with a single pole, the supply current with ota_fd's bias sum (Second simulations) |
| `scripts/swing_range_check.py` | compares the swing bench's 6 dB points at one corner (`--corner`, tt by default) with an open-loop `.dc` sweep of the differential input, whose gain comes from differences (OTA ota_fd, section Output swing) |
| `scripts/switch_resistance.py` | prints each integrator switch's largest on-resistance over its node range at tt, ss_hot and ss_cold (Charge-pump integrator, section Switch resistance) |
| `scripts/linearity_accuracy.py` | runs the linearity bench with other solver options, or at half the clock rate, and compares each step with a tighter run (Benches, section Linearity bench) |
| `make lock` | copies the locked limits into `signoff/` |

### Python packages

The code imports jinja2, klayout, numpy, scipy and matplotlib (for the trend
plots), and the tests use pytest. The plan also names optuna or pymoo, which
comes with the optimiser. The plan names spicelib for the ngspice runner, but
its simulator class cannot pass an environment and always adds options that
signoff does not use, so `trowelsize/ngspice.py` launches ngspice itself and
spicelib is not installed.

## Checks

`trowelsize check-layout` proves two properties from the GDS alone. The
centroid check finds each unit capacitor's group from its labelled plate nets
and fails if a group's centroid lies more than 0.1 um from the array centre,
or if the units differ in size. The array centre is the centre of the box
around the active units alone, so a dummy that moves leaves every centroid
where it was. The check also fails if an active unit sits on the array's
edge. An active unit is inside the array only when another unit,
dummy or active, sits one pitch away on each of its four sides and at each of
its four corners. The check reads the pitch along each axis from the units
themselves, as the most common distance from a unit to its nearest neighbour
in the same row or column, and accepts a neighbour up to half the space
between units from its place along each axis. On the real array,
`trowelsize check-layout` reads a pitch of 22.56 um by 20.06 um, so a
neighbour may sit 2.15 um sideways or 0.90 um up or down from its place.

The ring check fails unless a closed ring of Activ and pSD, with contacts and
Metal1 along it and tied to VSS, encloses every input device. It prints the
largest distance from the ring's centre line to a contact. That figure comes
from points sampled every 20 nm, raised by half a step and rounded up to a
database unit, so it is never below the distance the shapes give.

The array generator prints the array's floor plan as it runs: pitch, channel
widths and the rules that set them, and the area. No area is quoted before
that report.

## Sign-off

`signoff/cp_integrator.toml` and `signoff/quantizer.toml` include the locked
limits files unchanged. `signoff run` checks DRC, LVS and extraction of every
laid-out cell, the specification's rows over the corners, and the planted
faults below. What is not met or not built yet stands in `signoff/pending`, a
row each, so the verdict is `SIGNOFF OPEN` until that list is empty.

In the signoff run of this release the specification's settling row and the
project's limit_settling row are unmet at ss_hot on the cp_integrator
schematic, at 0.0731 % and 0.0808 % against 0.02 %. With the extracted
cap_array in place of its schematic, the settling row fails at tt as well. It
also fails at ff, 125 C, at 3.0 V and at 3.6 V. The OTA's loop crosses at
12.4 MHz there, below the 18.2 MHz that the budget's settling need asks for
(`trowelsize budget` of this release), so the optimiser of the next issue
resizes ota_fd. The cap_array cell alone is 107,324 um2, which leaves the
60,000 um2 stretch row for the integrator's area unmet as well. Every other
row of cp_integrator and ota_fd is met on the schematic and waits for that
cell's layout.

| Fault | Patch | Must fail |
|---|---|---|
| missing_cf_unit | one CI2P unit left out of the array generator | lvs of cap_array |
| missing_cf_unit_ratio | the same patch | the ratio row on the extracted cap_array |
| no_guard_ring | the guard ring left out of the input-pair generator | trowelsize check-layout |
| half_width_input | every INP finger of the input pair at half width in the schematic template | the offset row on the ota_fd schematic |

Each patch under `tests/faults/` says in its first lines that it is a
deliberate test bug. `signoff` applies it to a copy of the project and
rebuilds the layout there.

## Benches

The benches are plain ngspice decks under `benches/`. Each runs standalone
through `trowelsize bench` and under `signoff run`. The runner reads the corners
from the locked limits file, writes one folder a run under `build/runs/`, copies
the kit's `.spiceinit` beside each deck and runs one ngspice thread a run. A run
whose log holds an ngspice error, a failed measure, an operating point that did
not converge, or a missing or garbled figure ends with an error that names the
deck, corner, sample and folder. So does a run whose operating point lies more
than 10 mV off in common mode or difference. Where the bench's `[[bench]]`
entry in `signoff/cp_integrator.toml` names a `post` command, the runner runs
it after ngspice as `signoff` does, from the project root with `SIGNOFF_DIR`,
`SIGNOFF_VDD` and the other corner variables set, and reads its figures too.
The transient benches write their waveforms to a raw file, and
`benches/measure.py` reads it.

| Bench | Cell | Figures |
|---|---|---|
| ac | ota_fd | dc_gain_db, ugf_mhz, pm_deg, unity_ugf_mhz, unity_pm_deg, cm_ugf_mhz, cm_pm_deg |
| noise | ota_fd | vn_uvrms, white_nv, density_1k_nv, density_20k_nv |
| offset | ota_fd | vos_mv, 20 mismatch samples a corner |
| ratio | cap_array | cs1p_ff to ci2n_ff, error_p_pct, error_n_pct and error_pct, 20 mismatch samples a corner |
| settle | cp_integrator | error_pct, idd_ma, slew_ns, settle_ns, vg_peak_v, out_peak_v, boost_v, and the node-range margins |
| settle_limit | cp_integrator | the settle figures (idd_ma aside) for the largest reversing packet from the first state's limit (first_swing_v of the budget), with out_start_v and start_dm_mv |
| startup | cp_integrator | settled_us, vcm_error_mv, and the end state end_cm_v, end_cmfb_v, end_vcmref_v and end_vg_v, from VDD = 0 with no servo |
| linearity | cp_integrator | gain_error_pct, dac_gain_error_pct, hd3_db, offset_uv and the steps at both DAC levels, from eleven runs a corner |

`make signoff` prints each bench's runs and time after the signoff run.

## Documents

| Document | Contents |
|---|---|
| doc/budget.rst | the budget: how Cs, a1 and the OTA targets are chosen, the chosen figures and the assumptions |
| doc/noise_budget_trend.rst | the reference report's noise-budget trend recomputed with the project's loop |
| doc/cap_array.rst | the capacitor array's floor plan, collectors, shields and coupling |
| doc/ota_fd.rst | the OTA: circuit, ports, sizes, operating point, benches, results per corner and misses |
| doc/cp_integrator.rst | the integrator: circuit, bootstrapped switch, DAC logic, ports, clock timing, sizes, switch resistances, results per corner and misses |
| doc/second_simulations.rst | the OTA's figures at tt against an open-loop deck, a noise hand calculation, the Pelgrom estimate and `signoff sim`, the capacitor ratio against a sum of the extracted capacitors, and the integrator's realised gain against a hand calculation |
| doc/design_review.rst | the review findings, their fixes and what covers them |
| doc/benches.rst | the rules every bench must keep, and the ratio, settle, settle_limit, startup and linearity benches with their results |
