# 2.4 GHz current-reuse LNA in IHP SG13G2

This is a low-noise amplifier IP for the 2.40 to 2.48 GHz ISM band of a Bluetooth LE and 802.15.4 receiver, on the IHP SG13G2 kit. An inductively degenerated cascode (M1, M2, sg13_lv) is stacked under a common-source second stage (M3, sg13_hv), so that both gain stages share one bias current of about 1.4 mA. It runs from 2.375 to 2.625 V and from -40 to 85 C, and is enabled by a static CMOS input. A second static input selects high gain or a low-gain bypass for strong signals.

```
 VDD ──────────────┬──────────────────────────────┐
                   Lout                           lna_bias
                   │ D3 ──Ca──┬── RFOUT           constant-gm reference (Rref),
    G3 ──────────M3           Cb                  M4 under an M2 replica, M5 replica of M3,
  C1 ─┤ CG3 to X   │ X ── C2 ─┴── VSS             dividers, the switches and pulls that lna_control drives
  │                L1 ∥ RD                        VB1 → RB1 → G1, VB2 → G2, VB3 → RB3 → G3
  └─────────────── │ D2 ── 50 fF ── lna_detector  lna_control
            G2 ──M2                               EN and GAIN Schmitt triggers, mode gates, hold driver,
                   │                              the detector's comparator and latch
                   │ D1
 RFIN ── Cin ── G1 ─M1 ── Cex to S1
                   │ S1
                   Ls ── LS_GROUND

 low gain:  RFIN ── switch ── Cbp ── D3, with G3, X and VB1 pulled to VSS
 EN low:    G1 held at VSS by an sg13_hv NMOS
```

The input network (off-chip Lg of Q 40, Cin, Cex and Ls) matches 50 ohm and sets the current gain of M1. The M2 drain is loaded by L1 damped with RD, and drives M3 through the divider C1, CG3. X, the source of M3, is the shared node held at AC ground by C2. M3 drives a tank of Lout with a capacitive tap (Ca, Cb) into the 50 ohm load. The inductors Ls, L1 and Lout are lumped models of Q 10 outside the drawn core. Every MOS takes its junction areas and perimeters from the kit's defaults for its finger count. The core is drawn, and every row simulates its extracted netlist.

EN enters through one sg13_hv Schmitt trigger with trip points between 0.44 and 0.59 of VDD at every corner. Each trigger takes its pin through an RC of about 6 ns, an rhigh resistor and a MIM to VSS, which keeps the trigger's inner nodes within 0.2 V of the rails at a 1 ns edge. The pulls that turn M3 off act two gates after it, and the reference switch, its starve pulls and the start-up one gate later, so that M3 is off before the reference is starved at any EN edge, however slow. The start-up senses the reference whenever EN is high. The triggers, the buffers after them, the mode gates and the hold's gate stage form the control block, lna_control, which drives the switches and pulls of lna_bias.

While EN is low, an sg13_hv NMOS of 50 um holds G1 to VB1, so that a transmitter that shares the antenna pin cannot swing the undamped input. A PMOS of 0.5 um by 20 um feeds about 1 uA into M4 and its clamp while EN is low, which keeps VB1 near 0.33 V with its 4 pF MIM as the RF ground, so G1 may swing 0.6 V either way and half the hold of one to VSS serves. Its gate stage waits for stop, the signal that pulls G3, to charge a ramp of 150 kohm of rppd into 1.35 pF, and a Schmitt trigger then closes the hold within a few ns. In high gain that happens 231 to 372 ns after the G3 pull and at most 436 ns after the EN fall, so M1 turns off well after M3, and +6 dBm may arrive from 500 ns after the EN fall. In low gain the ramp already stands at VDD, so the hold closes soon after the EN fall, and the bypass stays closed until it has. The gate stage takes EN about 20 ns late at its rise, so the hold opens 64 to 115 ns after EN rises, once the bypass has closed. These times come from `signoff sim signoff/lna.toml off_edges` on the extracted core at the five corners. The hold's drain, about 23 fF, is part of the input match while EN is high, and the budget counts it in the load of G1. The off_input bench puts +6 dBm at RFIN with EN low from power-up, the off_edges bench puts it there 500 ns after an EN fall and holds -10 dBm across both EN edges in low gain, and the off_impedance bench gives the input impedance at RFIN with EN low, without a limit.

GAIN enters through a Schmitt trigger of its own, the same as that of EN. With EN high and GAIN low, a NAND of the buffered EN and GAIN pulls G3 and X to VSS, as at an EN fall, and the low-gain signal pulls VB1 to VSS, so that M1 carries no channel and loads the input less. The reference and the dividers keep running, so high gain returns without a restart. The low-gain signal then closes the bypass, one sg13_hv switch of 40 um beside Cin whose gate floats at RF behind an rhigh feed, in series with a 1.2 pF MIM from RFIN to D3. With M3 off, D3 stands near 450 ohm, which Lg and the capacitance of the input network match to 50 ohm, so no inductor is needed. The output tank resonates near 2.58 GHz, above the band, which centres that match in the band at every corner and flattens high gain over the corners, so that the step between the modes stays within 20 dB. The far side of the switch follows X through an rhigh resistor, near 0.8 V in high gain, which keeps the open switch off under the swing of D3, and at VSS in low gain.

A strong-signal detector forces low gain by itself when a packet of up to -10 dBm arrives in high gain, before the receiver's gain control acts. In lna_detector a 50 fF MIM couples D2 to the gate of a source follower, fed from a divider through 200 kohm of rhigh, whose source, peak, holds the top of the D2 swing. A second follower from a tap about 95 mV higher, at tt in a scratch operating point of the schematic, gives level. In lna_control a PMOS comparator with a tail of 24 uA raises cmp once peak passes level. Cmp takes the gain buffer low at once, as a fall of GAIN would, and sets a latch that holds low gain until GAIN falls. The latch keeps its state while EN is low, so that an EN fall while it is set is one in low gain. A settle node holds cmp low and clears the latch while EN is low and while the reference is out of regulation, and lets go 0.54 to 1.32 us after an EN rise, since the start of the stack lifts peak above level for a while. A start detector in lna_control finds the reference in regulation once vp, the gate line of its PMOS mirror, stands above the threshold of an NMOS, at 1.68 to 1.84 V of VDD, so that the latch comes up clear however slowly the supply rises. These figures come from scratch runs of the schematic at the five corners. The noise budget counts the detector as a load of 30 fF at D2 in the tuning of L1. The detector draws about 30 uA at tt, 23 uA of it in the comparator's tail, as a scratch operating point of the schematic gives it, and the start detector about 3 uA more, 2.5 uA of it in its 1 Mohm pull-up, from the drop across the pull-up in a scratch run of the schematic.

The IP has no clocked logic, since EN and GAIN are static levels, so no logic bench, flow or logic fault applies.

The IP must stay stable on bond wires, with VDD through 1 nH and 0.1 ohm and the core's VSS through 0.2 nH. The supply decoupling is therefore 10 pF of MIM beside 23 pF in series with 8.7 ohm of rppd, which damps the resonance of the supply loop near 1.5 GHz and draws no DC current. Ls returns on its own pin, LS_GROUND, apart from the VSS that carries the RF current of M3.

## Ports

| port | cell | direction | description |
|---|---|---|---|
| RFIN | lna, lna_core | input | RF input, pad side of the off-chip Lg, DC blocked by Cin |
| RFOUT | lna, lna_core | output | 50 ohm RF output from the tap, DC blocked by Ca |
| EN | lna, lna_core | input | 1 enables; VIH 0.7 VDD, VIL 0.3 VDD |
| GAIN | lna, lna_core | input | 1 selects high gain, 0 low gain; static, levels as EN |
| VDD, VSS | lna, lna_core | supply | 2.375 to 2.625 V; VSS is the substrate |
| LS_GROUND | lna | supply | return of Ls, carrying the whole stack current |
| S1, D2, X, D3 | lna_core | inout | terminals of Ls, L1 and Lout |

LS_GROUND must never be left open, since the stack current returns through it. It goes to the board ground through its own downbond of at most 0.2 nH, which the package benches model, and must not be joined to VSS on the chip. Tied to VSS, the amplifier stays stable, but the VSS bond wire adds to Ls and S11 reaches -7.7 dB at fast_hot in a scratch copy of the sp_package bench with LS_GROUND on VSS, run on the schematic.

## Results

Every row of signoff/lna.toml runs on the extracted core at the five corners, with the layout key of lna_core in force. The datasheet, doc/datasheet.rst, gives each row's least, typical and greatest figure in a table that `make figures` generates from the whole run of `signoff run signoff/lna.toml`, with the curves of `make plots`. The typical corner is tt at 2.5 V and 27 C, the mismatch rows take 20 fixed seeds, and the package rows put VDD through 1 nH and 0.1 ohm and VSS and LS_GROUND each through 0.2 nH.

The table gives the main figures of both gain modes from that whole run on the extracted core, least and greatest over the five corners.

| figure | high gain | low gain | limit |
|---|---|---|---|
| S21 at 2.44 GHz | 15.04 to 15.83 dB | -4.06 to -3.68 dB | at least 13 dB in high gain |
| gain step | | 18.82 to 19.64 dB | 12 to 20 dB |
| NF, 2.40 to 2.48 GHz | 1.86 to 2.84 dB | 2.45 to 3.97 dB | at most 3.5 dB, 10 dB in low gain |
| S11, 2.40 to 2.48 GHz | -23.80 to -13.78 dB | -13.42 to -9.06 dB | at most -9 dB |
| Rollett K, 0.1 to 12 GHz | at least 2.65 | at least 1.09 | above 1 |
| input P1dB | -20.54 to -18.00 dBm for steps of 12 ns, lower for a held tone, which trips the detector below these levels | 2.46 to 4.64 dBm | at least -25 dBm, -10 dBm in low gain |
| DC power at tt | 4.77 mW | 1.20 mW | at most 6 mW |
| largest input within the device ratings | -20 dBm, and -10 dBm from 100 ns after it arrives | -10 dBm | |

With EN low the input hold keeps every sg13_lv device within its rating up to +6 dBm at RFIN, from 500 ns after the EN fall. Over the 1 ns EN and GAIN edges every sg13_hv device, the logic's included, stays within 2.99 V between its terminals (fast_cold), against 3.3 V. The rows that this run misses stand in signoff/pending, which CI prints, and doc/failures.rst records the attempts at each. High-gain NF reads 2.33 dB at tt and 2.84 dB at slow_hot against the rows of 2.2 and 2.7 dB that hold it near the core before the modes, since the gain that a lower NF needs would take the step between the modes over 20 dB.

In the same run on the extracted core, the detector trips on a tone ramped to -10 dBm over 1 us at -19.6 to -19.1 dBm over the corners, and the widest sg13_lv pair on that ramp is 1.189 V (fast_hot). A tone held for a few hundred ns trips it below that threshold, though not at the -25 dBm that the detector rows hold for 500 ns. A step from -25 to -10 dBm brings low gain within 21 to 27 ns. After 500 ns of -25 dBm, peak stands 20 to 38 mV under level over the corners (least at slow_cold), and 8 to 29 mV at slow_cold over 20 mismatch seeds at the end of 500 ns of it, with no trip and the tone gain within 0.42 dB of S21. A GAIN cycle returns the gain within 0.38 dB of S21 in 1 us. At fast_hot the p1db bench's staircase trips the detector before the gain has fallen 1 dB, so its P1dB there is the level of the last step before the trip, -18.00 dBm, under the compression point. The datasheet gives these figures at each corner. After supply ramps of 2 and 200 us with EN and GAIN tied to VDD, the tone gain 5 us after the ramp is 14.88 to 15.82 dB over the corners and 15.06 to 16.27 dB over 20 mismatch seeds at fast_hot, so the latch comes up clear.

The largest |delta| lies at 0.1 GHz, where both ports reflect almost fully through their DC blocks, and the lowest K with the package at 12 GHz. The X reading of the quiet bench at slow_cold is the slow settling of the bias after the supply step, not an oscillation. `signoff run signoff/lna_core.toml` passes DRC, LVS and its own row core_nf, NF at most 3.5 dB on the drawn core. The crossings of the specification's ranges are in doc/crossings.rst, from runs made before the gain modes were added.

### Run time

A fresh clone ran `bash .ci/run` green in 70.9 minutes on 8 cores, with a stock Debian python3 first on PATH and an empty HOME, and spent 455 CPU minutes of user and system time as time(1) gives them. That misses the aims of 30 minutes and 200 CPU minutes, and doc/failures.rst gives what is known of the causes under "Whole run over 400 CPU minutes with the start detector". The 21 runs of detector_mc, whose -25 dBm tone is held for 500 ns, took 77.3 of the bench minutes below. Every bench took longer than in the run before on the same circuit size, sp 20.2 minutes for the same 25 runs against 14.5, so the machine's speed differed between the two runs. The specification section of `signoff run signoff/lna.toml` took 3251 s of the run and its planted faults 858 s. The figures of this README and of the datasheet come from that run. Every ngspice run takes one thread, so a machine of 2 cores would need about four times as long, past the 120 minutes at which CI stops, which was not measured. The table gives the time of each bench summed over its runs in the specification section, as `python3 -m doc.runtime` reads it from the run folders. Each run is one ngspice thread, so the minutes are close to CPU minutes. The faults, pytest and the drawn core's own sign-off take the rest.

| bench | runs | minutes |
|---|---|---|
| detector_mc | 21 | 77.3 |
| ramp | 5 | 43.0 |
| quiet | 5 | 34.7 |
| strong | 10 | 32.1 |
| op | 30 | 29.8 |
| detector | 5 | 29.1 |
| off_edges | 5 | 24.8 |
| sp | 25 | 20.2 |
| gain_edges | 5 | 19.9 |
| model | 5 | 14.6 |
| powerup | 50 | 13.6 |
| sp_package | 5 | 13.3 |
| p1db_low | 5 | 11.8 |
| p1db | 5 | 11.5 |
| noise | 10 | 10.4 |
| sp_low | 5 | 9.9 |
| sp_lg | 5 | 9.0 |
| enable | 10 | 7.2 |
| tran | 5 | 4.5 |
| off_input | 5 | 4.4 |
| collapse | 5 | 1.2 |
| budget | 1 | 0.6 |
| all | 227 | 423.1 |

The transient benches solve the extracted core with KLU and let the truncation error control take steps of up to 20 ns between edges and tones, and the quiet bench starts from the operating point. Every bench finds its operating point by source stepping or, where that fails, as ngspice's transient from a supply ramp of 100 ns over 2 us, since gmin stepping lands the detector's latch set, a state that no power-up reaches. signoff notes each bench whose operating point came from that transient. doc/failures.rst records what the run time was before, and why.

## Drawn core

layout/lna_core.py draws lna_core with the kit's PCells, and `make gds` writes build/gds/lna_core.gds. The transistors and resistors stand in one row over tap rails, a vss rail under the NMOS and a vdd rail in each well of the PMOS. Each terminal rises on Metal3 to its own net's Metal4 track in a channel above the row, and each MIM unit lies above the channel or below the row, with its plates brought down or up to their tracks on Metal5. The enable and reference nets at the left of the row share track levels with the RF nets at the right, which keeps the channel low and the RF wiring short. M4 stands beside M1 from the same 5 um fingers, and both sit with M2 inside a substrate ring with dummies at the ends. The constant-gm pair and the PMOS mirror units each form one row with dummies, M5 stands beside M3, and the segments of R4 and R5 and of R1 and R3 are interleaved. The detector stands at the right end beside RD, with its two followers and its three sinks each between dummies and its PMOS in a small well of their own. Its coupling MIM lies below the row beside C2, so that the gate node runs a few um on the lowest track between the MIM, the follower and the end of RB. The comparator pair stands between dummies in the control block beside the latch and the gain NOR, and the hold nodes peak and level run to it between the supply tracks. The settle node's 1 pF MIM lies below the control block beside the release MIM, and its rhigh segments stand in the control block's resistor row beside the latch pulls. The start detector stands at the left end of the row, its 1 Mohm pull-up and its NMOS before the mirror's well and its PMOS beside the mirror, so that it adds no length to the nets of the control block. The control nets of the settle node and the latch clear share track levels with nets at the far end of the row, and those of the start detector with nets of the control block, so they add no level to the channel. C2 and the supply decoupling are MIM units of at most 5,625 um2 each, and the long bias resistors are series segments, written the same way in the block files.

![layout of lna_core](doc/layout.png)

`make layout-plot` draws this picture from the GDS with layout/plot.py. `make rules` measures LU.b and the wide-metal spacing rules on the GDS with layout/rules.py, and the tests run it on the core. On the drawn core, `make rules` puts the worst N+ area 11.6 um from a substrate tie, against 20 um.

A device is one line in its block's list in layout/lna_core.py, with its PCell, size and nets in the order of the schematic line: `mos(name, pcell, w, l, ng, d, g, s)` for a transistor, one more name in a resistor list's order and chains for a segment, and `(name, top plate, bottom plate, side, device)` in CAPS_TOP or CAPS_BOTTOM for a MIM unit. A net that is new to the core also needs a track in TRACKS. A net that stays apart from the nets of a level along the row can join that level, as in `("t xs", 0.5)`, and the build stops if two tracks on one level come within 2 um.

## Model

model/lna.va is a Verilog-A two-port of the whole LNA for system simulation, with the input impedance, the gain into the output tank and its tap, white noise sources at the input and the output, and a cubic compression term. The `model` bench fits its parameters at each corner from the extracted core and simulates the compiled model in the same application circuit, and row model_s21 holds its S21 within 1 dB of the transistors. A second card, with gain=0, describes the low-gain mode as a passive bypass from RFIN into the tank, and row model_s21_low holds its S21 within 1 dB of the transistors in low gain. doc/model.rst gives the equations, the fit, its results at the five corners and the two make targets on the model, `make sparams` and `make iip3`. The model has no detector and does not trip, so it stands for the amplifier while the detector is idle.

## Use

Two commands do all the set-up on a fresh machine that has the tools below:

| command | what it does |
|---|---|
| `bash .ci/run table` | sets up the Python packages, runs every bench once at the typical corner and prints the table of figures |
| `bash .ci/run` | sets up the Python packages and runs the tests, `make test`: pytest, the rules script on the drawn core, then `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` |

Both install numpy, pytest and klayout into a virtual environment, build/venv, which the first run makes with `python3 -m venv` and later runs reuse. Its bin/ comes first on PATH for make and for the scripts that the benches run. Debian's python3 serves, and .ci/run installs python3-venv when the venv module is missing. To run make by hand, put it first on PATH yourself, as in `PATH=$PWD/build/venv/bin:$PATH make table`.

The table runs the benches side by side, one signoff sim with one ngspice run at a time for each, up to JOBS at once, by default one for each core. The longest start first, and each writes into build/table/BENCH with its log in build/table/BENCH.log. A line tells when each bench starts and when it ends, with its time in seconds and whether it passed, and the table follows once all have ended. A bench passes only when `signoff sim` exits 0, which needs every run to end and every row but the stretch rows to be met, its log holds the figures of its run at tt, and none of its rows is left not measured. A failing bench is named with its log, and the command then exits non-zero. Make variables after `table` narrow the run, as in `bash .ci/run table BENCHES="sp noise sp_low"`. In a fresh clone of the design before the present one, the table took 9.1 minutes on 8 cores and 28.6 CPU minutes, and it was not timed again.

Outside CI, since they take several minutes at each corner, `make sparams` writes the model's Touchstone files from 0.1 to 12 GHz at each corner into build/model/, `make iip3` runs two tones through the model at each corner, and `make crossings` runs the shortest benches at the crossings of the specification's ranges. `make plots` draws the datasheet's curves with matplotlib, and `make figures` writes the datasheet's table from the values that the last whole `make signoff` left in build/signoff/lna/spec/values.csv.

`signoff` is the project's sign-off command and a required tool, next to ngspice 45, OpenVAF, which compiles the model, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module as `$PYTHON_EXE`, which draws the layout. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints after every run.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, and sizes.spice written by the noise budget |
| benches/ | plain ngspice decks, one a bench |
| budget/ | the noise budget, `python3 -m budget` |
| model/ | the Verilog-A model, its fit bench `python3 -m model` and the make targets' script |
| measure/ | the measurements that turn bench output into figures |
| layout/ | the core's layout script, the rules script and the script of the layout picture |
| crossings/ | the configuration that adds the crossings of the specification's ranges, for `make crossings` |
| signoff/ | the sign-off configurations, the locked limits copies and the pending list |
| tests/ | pytest files, cases/ written here, faults/ with planted bugs |
| doc/ | the datasheet with its generated table and plots, the model, the design review table, design failure notes and the crossings |

The benches that judge the device ratings include benches/probes.inc, which `python3 -m measure.probes` writes from the block files in circuits/. It lists every transistor of lna_core, and ngspice reduces their terminal voltages to three vectors, the widest pair and the lowest terminal of the sg13_lv devices, bulk included, and the widest pair of drain, gate and source of the sg13_hv devices. Run it again after any change to the transistors of a block. measure.post fails a bench whose netlist lacks a listed transistor or holds one that the list lacks, and the tests fail while the committed list differs from what the circuits give.
