# 2.4 GHz current-reuse LNA in IHP SG13G2

This is a low-noise amplifier IP for the 2.40 to 2.48 GHz ISM band of a Bluetooth LE and 802.15.4 receiver, on the IHP SG13G2 kit. An inductively degenerated cascode (M1, M2, sg13_lv) is stacked under a common-source second stage (M3, sg13_hv), so that both gain stages share one bias current of about 1.4 mA. It runs from 2.375 to 2.625 V and from -40 to 85 C, and is enabled by a static CMOS input.

```
 VDD ──────────────┬──────────────────────────────┐
                   Lout                           lna_bias
                   │ D3 ──Ca──┬── RFOUT           constant-gm reference (Rref),
    G3 ──────────M3           Cb                  M4 under an M2 replica, M5 replica of M3,
  C1 ─┤ CG3 to X   │ X ── C2 ─┴── VSS             divider for VB2, EN inverter and switches
  │                L1 ∥ RD                        VB1 → RB1 → G1, VB2 → G2, VB3 → RB3 → G3
  └─────────────── │ D2
            G2 ──M2
                   │ D1
 RFIN ── Cin ── G1 ─M1 ── Cex to S1
                   │ S1
                   Ls ── VSS
```

The input network (off-chip Lg of Q 40, Cin, Cex and Ls) matches 50 ohm and sets the current gain of M1. The M2 drain is loaded by L1 damped with RD, and drives M3 through the divider C1, CG3. X, the source of M3, is the shared node held at AC ground by C2. M3 drives a tank of Lout with a capacitive tap (Ca, Cb) into the 50 ohm load. The inductors Ls, L1 and Lout are lumped models of Q 10 outside the drawn core.

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine that has the tools below:

| command | what it does |
|---|---|
| `bash .ci/run table` | installs the Python packages, runs every bench once at the typical corner and prints the table of figures |
| `bash .ci/run` | installs the Python packages and runs the tests, `make test`: pytest, then `signoff run signoff/lna.toml` |

`signoff` is the project's sign-off command and a required tool, next to ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints after every run.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, and sizes.spice written by the noise budget |
| benches/ | plain ngspice decks, one a bench |
| budget/ | the noise budget, `python3 -m budget` |
| measure/ | the measurements that turn bench output into figures |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest files, cases/ written here, faults/ with planted bugs |
| doc/ | design review table and design failure notes |
