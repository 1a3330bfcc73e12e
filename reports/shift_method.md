# Threshold-shift method

A threshold shift is applied to a transistor with a voltage source in series with its gate. The pMOS internal gate is the external gate plus ΔVtp, and the nMOS internal gate is the external gate minus ΔVtn, so a positive shift makes either device slower. The source is placed in the netlist that is simulated, which is why it is preferred to a BSIM4 `delvto` change, which can only be made on a kit device with `alter`. Either method may be used only when it moves the device threshold by the applied shift. The gate-series source is selected.

## Study

A single sky130_fd_pr__pfet_01v8_hvt (W = 0.84 µm, L = 0.15 µm) and a single sky130_fd_pr__nfet_01v8 (W = 0.42 µm, L = 0.15 µm) are swept in Id–Vg with the tt models at 25 °C, the temperature of the kit's tt_025C_1v80 library. Source and bulk are tied to the rail (0 V for the nMOS, 1.8 V for the pMOS), and the gate is swept from 0 to 1.8 V in 1 mV steps at |Vds| = 0.05 V and 1.8 V. Each device is swept fresh and at shifts of -100, -50, +50 and +100 mV with each method.

The kit already sets a `delvto` in each device subcircuit. The `delvto` method therefore reads the kit value from the device and alters it to the kit value minus ΔVtp for the pMOS (vth0 is negative) and to the kit value plus ΔVtn for the nMOS. The circuit is reset before each `delvto` sweep, and the altered value is read back during the sweep and checked against the kit value and the shift. The kit values read were as follows.

| device | kit delvto (mV) |
|---|---|
| pfet_01v8_hvt | -13.492 |
| nfet_01v8 | +0.000 |

## Threshold extraction

Thresholds are extracted as magnitudes from every curve at both drain voltages, in two ways:

- Constant current: the |Vgs| at which |Id| = 100 nA·W/L (560 nA for the pfet, 280 nA for the nfet), interpolated in log|Id| between sweep points.
- Maximum gm: the tangent to |Id| at the largest gm = d|Id|/d|Vgs|, extended to zero current. The gm peak is placed on a parabola through its neighbouring points. At |Vds| = 1.8 V the same tangent to |Id| is used (not to its square root), and the Vds/2 term of the linear-region definition is left out at both drain voltages, because neither changes a threshold shift.

The fresh thresholds are:

| device | \|Vds\| (V) | constant current (V) | maximum gm (V) |
|---|---|---|---|
| pfet_01v8_hvt | 0.05 | 0.8853 | 0.8749 |
| pfet_01v8_hvt | 1.8 | 0.7635 | 1.0712 |
| nfet_01v8 | 0.05 | 0.7012 | 0.7686 |
| nfet_01v8 | 1.8 | 0.6075 | 0.8464 |

## Threshold errors

The error is the change of the threshold magnitude minus the applied shift. A positive ΔVtp raises the pMOS threshold magnitude and a positive ΔVtn raises the nMOS threshold. Each table gives the error of largest magnitude over the four shifts and the shift at which it occurs.

### Gate-series source

| device | \|Vds\| (V) | constant current (mV) | at shift (mV) | maximum gm (mV) | at shift (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt | 0.05 | +0.000 | -100 | +0.000 | -50 |
| pfet_01v8_hvt | 1.8 | +0.000 | -100 | +0.000 | -100 |
| nfet_01v8 | 0.05 | +0.000 | +100 | +0.000 | +100 |
| nfet_01v8 | 1.8 | +0.000 | -100 | +0.000 | +50 |

### BSIM4 delvto

| device | \|Vds\| (V) | constant current (mV) | at shift (mV) | maximum gm (mV) | at shift (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt | 0.05 | +10.103 | -100 | +18.118 | -100 |
| pfet_01v8_hvt | 1.8 | +9.691 | -100 | +50.108 | -100 |
| nfet_01v8 | 0.05 | +2.520 | +100 | +1.054 | -100 |
| nfet_01v8 | 1.8 | +2.126 | +100 | +3.468 | +100 |

## Verdict

A method is equivalent to a threshold shift when every error above, for every shift, device, drain voltage and extraction, is within 1 mV. The gate-series source is selected when it is equivalent, and `delvto` only when the gate-series source is not.

| method | worst error (mV) | equivalent |
|---|---|---|
| gate-series source | 2.9e-9 | yes |
| BSIM4 delvto | 50.108 | no |

The gate-series source is selected.
Note that the gate-series shifts are whole multiples of the sweep step, so each shifted curve samples the fresh device at the same internal gate voltages.

## Strong-inversion caveat

BSIM4 adds `delvto` to vth0 and also to the flat-band voltage, which other terms of the model use, so a `delvto` shift changes more than the threshold. You should expect the current of a shifted device in strong inversion to differ between the two methods by the amounts below. Each entry is the relative change of |Id| from the fresh device at |Vds| = 1.8 V.

| device | \|Vgs\| (V) | shift (mV) | gate-series source | delvto | delvto minus gate-series |
|---|---|---|---|---|---|
| pfet_01v8_hvt | 1.8 | -100 | +13.20 % | +16.23 % | +3.04 % |
| pfet_01v8_hvt | 1.8 | -50 | +6.66 % | +8.13 % | +1.47 % |
| pfet_01v8_hvt | 1.8 | +50 | -6.76 % | -8.11 % | -1.35 % |
| pfet_01v8_hvt | 1.8 | +100 | -13.59 % | -16.14 % | -2.55 % |
| pfet_01v8_hvt | 1.2 | -100 | +46.54 % | +37.67 % | -8.87 % |
| pfet_01v8_hvt | 1.2 | -50 | +22.44 % | +18.58 % | -3.85 % |
| pfet_01v8_hvt | 1.2 | +50 | -20.54 % | -17.84 % | +2.69 % |
| pfet_01v8_hvt | 1.2 | +100 | -38.96 % | -34.67 % | +4.29 % |
| nfet_01v8 | 1.8 | -100 | +10.35 % | +13.94 % | +3.59 % |
| nfet_01v8 | 1.8 | -50 | +5.19 % | +6.94 % | +1.75 % |
| nfet_01v8 | 1.8 | +50 | -5.21 % | -6.85 % | -1.65 % |
| nfet_01v8 | 1.8 | +100 | -10.43 % | -13.62 % | -3.19 % |
| nfet_01v8 | 1.2 | -100 | +27.27 % | +31.65 % | +4.38 % |
| nfet_01v8 | 1.2 | -50 | +13.56 % | +15.60 % | +2.03 % |
| nfet_01v8 | 1.2 | +50 | -13.37 % | -15.05 % | -1.68 % |
| nfet_01v8 | 1.2 | +100 | -26.47 % | -29.45 % | -2.98 % |

## Comparison with the NBTI reference

This comparison is for orientation only and is never judged. Table 1 of "NBTI Degradation and Recovery Measurement by Subthreshold Leakage Current" (section 2) gives the relative change of the on-current and of the subthreshold leakage current for ΔVth = 20 mV on a 65 nm bulk process. The pfet_01v8_hvt is set beside it at ΔVtp = +20 mV and |Vds| = 1.8 V. Both currents fall when the threshold magnitude rises, and the reference gives the size of the change.

| current | \|Vgs\| (V) | fresh \|Id\| | reference \|ΔI/I\| | gate-series source ΔI/I | delvto ΔI/I |
|---|---|---|---|---|---|
| on-current | 1.8 | 112.66 µA | 1.73 % | -2.69 % | -3.25 % |
| leakage current | 0 | 3.28 pA | 31.3 % | +4.55 % | -0.07 % |
| subthreshold current | 0.4 | 592.00 pA | 31.3 % | -41.35 % | -39.79 % |

Note that the drain current at Vgs = 0 sits on the leakage floor of the curve, so it barely follows the threshold. It is the whole drain current, which contains junction and gate-dependent leakage as well as channel current, and the gate-series source moves the gate voltage that the gate-dependent part follows. The subthreshold current at |Vgs| = 0.4 V is far above that floor and is the channel current that the reference's leakage measurement relies on.

## Scope

Only the tt models at 25 °C and the two device sizes above were simulated. Other corners, temperatures, sizes and bulk biases were not run. The +20 mV sweeps enter the NBTI comparison only.

Run: `zigringvth shift-study --report reports/shift_method.md`, zigringvth 0.1.0 at commit ffc97c9, ngspice-45, 8 workers, 2026-12-20 17:36 UTC
