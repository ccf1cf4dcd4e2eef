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

RESULTS

## Use

    make typ      # whole channel at tt: power-up, calibration, 200 us frames at 0.5, 2 and 5 nA
    make test     # what CI runs: unit tests, then signoff on every configuration

The project needs ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib, and the sign-off command `signoff`. signoff judges the benches against the specification's rows, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet, with its reason.
