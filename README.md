# igu-chargecount

igu-chargecount is one readout channel for a direct-conversion CdTe X-ray pixel in mammography, designed at transistor level on IHP SG13G2. A capacitive transimpedance amplifier (CTIA) integrates the detector current on Cint. Each time its output reaches VTH, a switched-capacitor reset dumps one fixed 15 fC packet into the virtual ground while integration goes on, so no charge is lost up to 5 nA. A counter counts the packets of each frame. At power-up a dynamic current copier stores the detector's dark current and cancels it, and the CTIA's offset is removed by auto-zero (correlated double sampling).

## Block diagram

```
                  Cint 100 fF
           +---------||---------+
           |   C_AZ 1 pF        |
  IN --+---+---||---N--[-\      |
       |                |  >----+---- OUT ---[+ comparator -]--- VTH
       |     VREF ---[+/        |                   |
       |                        +--[HV switch]-- G  +--[monostable]-- EVENT --> counter
       |                                        |      |     ^ DUMP_EN
       +--< copier (cascoded, gate G, Chold) <--+      | PHI_D, PHI_A
       |                                               v
       +--< Creset bottom plate during PHI_D ----[reset network]
```

| Block | Source | Contents |
|---|---|---|
| Bias | circuits/bias.spice | cascode mirror of the 100 nA IBIAS |
| CTIA | circuits/ctia.spice | folded-cascode OTA with a thick-oxide PMOS input pair, Cint, C_AZ and the auto-zero switches |
| Reset network | circuits/resetnet.spice | Creset (two 50 fF units, like Cint) and four NMOS switches |
| Dark memory | circuits/darkmem.spice | cascoded NMOS copier, thick-oxide write switch with dummy, Chold 1 pF, level shifter to VSW |
| Comparator | circuits/comparator.spice | two-stage, continuous time |
| Monostable | circuits/monostable.spice | current-starved one-shot, non-overlapping PHI_D and PHI_A, EVENT |
| Core | circuits/core.spice | CTIA, reset network and dark memory |
| Channel | circuits/channel.spice | the analog top, with input inverters for the logic's controls |
| Frame controller | rtl/chargecount_ctrl.sv | calibration sequence, synchronisers and the saturating 10-bit counter |

## Results

Every figure below comes from the schematic (no block is drawn yet), at the typical corner (tt, 1.2 V, 27 C), from `signoff sim` of each bench at tt with this configuration, and the CI run below gave the same figures. The charge per event is the channel's own, so it includes Creset's 101.7 fF and the switches' injection. Its error against 15 fC does not bind before trim.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| frame_counts: worst frame count error at 0.5, 2 and 5 nA | at most 1 count | 0.31 (6, 26 and 69 counts against 6.31, 25.69 and 69.00) | frames |
| power: both rails over the 5 nA frame | at most 1.5 uW | 1.18 uW | frames |
| lossless: charge per event over 2 to 5 nA against 0.5 to 2 nA | at most 1% | 0.57% (15.33 fC over 0.5 to 2 nA, 15.42 fC over 2 to 5 nA) | lossless |
| counting: frame count at 2 nA | at most 1 count | 0.20 (26 counts against 26.2) | lossless |
| dark_residual at 0.5 and 4 nA, 1 ms after hold | at most 120 pA (stretch 40) | 1.95 and 21.7 pA | darkres |
| dark_residual_mismatch at 4 nA, 4 samples | at most 120 pA | 20.4 to 21.2 pA | darkres |
| startup at 0.5 and 4 nA dark | at most 200 us | 167.1 us (net current 1.7 and 15.4 pA) | startup |
| ctia_phase_margin, Creset on and off IN | at least 55 deg | 64.4 deg (72.0 with Creset on), OTA gain 76.8 dB | ctia_loop |
| write_loop_phase_margin at 0.5 and 4 nA | at least 45 deg | 85.1 and 67.1 deg | write_loop |
| dark_noise (the project's own row): sampled noise at 3 sigma, 4 nA | at most 18 pA | 116 pA, missed | darknoise |

The same benches were run once at ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C). Every specification row above held there on the schematic (worst dark residual 27.4 pA at ss_cold and 4 nA, worst phase margin 65.2 deg, lossless 0.61% at ff_hot), except the lossless record at ss_cold, where ngspice stops with "timestep too small" at 547 us, so that corner has no figure yet. signoff/pending lists it.

The dark_noise row is the project's own. The darknoise bench estimates with .noise the noise that the write switch freezes on the copier's gate and that the auto-zero freezes on C_AZ, since ngspice devices are silent in transient. It finds 38.7 pA rms at 4 nA, so the dark-residual budget does not hold yet once noise is counted.

## Use

    make typ      # whole channel at tt: power-up, calibration, 200 us frames at 0.5, 2 and 5 nA (30 to 45 minutes)
    make test     # what CI runs: unit tests, then signoff on every configuration

`bash .ci/run` in a fresh clone on 8 cores took 33 and 39 minutes of wall time (96 and 123 CPU minutes) in two runs, and ended in SIGNOFF OPEN both times. Most of that is the frames bench on one core, because every deck uses first-order gear for now (see doc/notes/channel-timestep.md).

The project needs ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib, and the sign-off command `signoff`. signoff judges the benches against the specification's rows, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet, with its reason.
