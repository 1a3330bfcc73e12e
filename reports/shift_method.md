# Threshold-shift method

A threshold shift is applied to a transistor with a voltage source in series with its gate. The pMOS internal gate is the external gate plus ΔVtp, and the nMOS internal gate is the external gate minus ΔVtn, so a positive shift makes either device slower. The source is placed in the netlist that is simulated, which is why it is preferred to a BSIM4 `delvto` change, which can only be made on a kit device with `alter`. Either method may be used only when it moves the device threshold by the applied shift. The gate-series source is selected.

## Study

A single sky130_fd_pr__pfet_01v8_hvt (W = 0.84 µm, L = 0.15 µm) and a single sky130_fd_pr__nfet_01v8 (W = 0.42 µm, L = 0.15 µm) are swept in Id–Vg with the tt models at the ngspice default temperature (27 °C). Source and bulk are tied to the rail (0 V for the nMOS, 1.8 V for the pMOS), and the gate is swept from 0 to 1.8 V in 1 mV steps at |Vds| = 0.05 V and 1.8 V. Each device is swept fresh and at shifts of -100, -50, +50 and +100 mV with each method. The sweeps were simulated on 2026-12-20.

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
| pfet_01v8_hvt | 0.05 | 0.8812 | 0.8711 |
| pfet_01v8_hvt | 1.8 | 0.7590 | 1.0687 |
| nfet_01v8 | 0.05 | 0.6995 | 0.7670 |
| nfet_01v8 | 1.8 | 0.6057 | 0.8454 |

## Threshold errors

The error is the change of the threshold magnitude minus the applied shift. A positive ΔVtp raises the pMOS threshold magnitude and a positive ΔVtn raises the nMOS threshold. Each table gives the error of largest magnitude over the four shifts and the shift at which it occurs.

### Gate-series source

| device | \|Vds\| (V) | constant current (mV) | at shift (mV) | maximum gm (mV) | at shift (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt | 0.05 | +0.000 | -100 | +0.000 | +100 |
| pfet_01v8_hvt | 1.8 | +0.000 | +50 | +0.000 | -100 |
| nfet_01v8 | 0.05 | +0.000 | +100 | +0.000 | +100 |
| nfet_01v8 | 1.8 | +0.000 | -100 | +0.000 | -50 |

### BSIM4 delvto

| device | \|Vds\| (V) | constant current (mV) | at shift (mV) | maximum gm (mV) | at shift (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt | 0.05 | +10.180 | -100 | +18.333 | -100 |
| pfet_01v8_hvt | 1.8 | +9.742 | -100 | +50.255 | -100 |
| nfet_01v8 | 0.05 | +2.527 | +100 | +1.070 | -100 |
| nfet_01v8 | 1.8 | +2.135 | +100 | +3.440 | +100 |

## Verdict

A method is equivalent to a threshold shift when every error above, for every shift, device, drain voltage and extraction, is within 1 mV. The gate-series source is selected when it is equivalent, and `delvto` only when the gate-series source is not.

| method | worst error (mV) | equivalent |
|---|---|---|
| gate-series source | 6.8e-9 | yes |
| BSIM4 delvto | 50.255 | no |

The gate-series source is selected.
Note that the gate-series shifts are whole multiples of the sweep step, so each shifted curve samples the fresh device at the same internal gate voltages.

## Strong-inversion caveat

BSIM4 adds `delvto` to vth0 and also to the flat-band voltage, which other terms of the model use, so a `delvto` shift changes more than the threshold. You should expect the current of a shifted device in strong inversion to differ between the two methods by the amounts below. Each entry is the relative change of |Id| from the fresh device at |Vds| = 1.8 V.

| device | \|Vgs\| (V) | shift (mV) | gate-series source | delvto | delvto minus gate-series |
|---|---|---|---|---|---|
| pfet_01v8_hvt | 1.8 | -100 | +13.15 % | +16.14 % | +2.99 % |
| pfet_01v8_hvt | 1.8 | -50 | +6.64 % | +8.08 % | +1.44 % |
| pfet_01v8_hvt | 1.8 | +50 | -6.74 % | -8.06 % | -1.33 % |
| pfet_01v8_hvt | 1.8 | +100 | -13.54 % | -16.05 % | -2.51 % |
| pfet_01v8_hvt | 1.2 | -100 | +46.06 % | +37.22 % | -8.84 % |
| pfet_01v8_hvt | 1.2 | -50 | +22.21 % | +18.37 % | -3.84 % |
| pfet_01v8_hvt | 1.2 | +50 | -20.35 % | -17.65 % | +2.70 % |
| pfet_01v8_hvt | 1.2 | +100 | -38.63 % | -34.33 % | +4.31 % |
| nfet_01v8 | 1.8 | -100 | +10.34 % | +13.95 % | +3.61 % |
| nfet_01v8 | 1.8 | -50 | +5.18 % | +6.94 % | +1.76 % |
| nfet_01v8 | 1.8 | +50 | -5.20 % | -6.86 % | -1.66 % |
| nfet_01v8 | 1.8 | +100 | -10.41 % | -13.62 % | -3.20 % |
| nfet_01v8 | 1.2 | -100 | +27.19 % | +31.59 % | +4.39 % |
| nfet_01v8 | 1.2 | -50 | +13.52 % | +15.57 % | +2.04 % |
| nfet_01v8 | 1.2 | +50 | -13.33 % | -15.02 % | -1.69 % |
| nfet_01v8 | 1.2 | +100 | -26.40 % | -29.39 % | -2.99 % |

## Comparison with the NBTI reference

This comparison is for orientation only and is never judged. Table 1 of "NBTI Degradation and Recovery Measurement by Subthreshold Leakage Current" (section 2) gives the relative change of the on-current and of the subthreshold leakage current for ΔVth = 20 mV on a 65 nm bulk process. The pfet_01v8_hvt is set beside it at ΔVtp = +20 mV and |Vds| = 1.8 V. Both currents fall when the threshold magnitude rises, and the reference gives the size of the change.

| current | \|Vgs\| (V) | fresh \|Id\| | reference \|ΔI/I\| | gate-series source ΔI/I | delvto ΔI/I |
|---|---|---|---|---|---|
| on-current | 1.8 | 112.94 µA | 1.73 % | -2.68 % | -3.23 % |
| leakage current | 0 | 3.28 pA | 31.3 % | +4.53 % | -0.09 % |
| subthreshold current | 0.4 | 682.10 pA | 31.3 % | -41.01 % | -39.44 % |

Note that the drain current at Vgs = 0 sits on the leakage floor of the curve, so it barely follows the threshold. It is the whole drain current, which contains junction and gate-dependent leakage as well as channel current, and the gate-series source moves the gate voltage that the gate-dependent part follows. The subthreshold current at |Vgs| = 0.4 V is far above that floor and is the channel current that the reference's leakage measurement relies on.

## Scope

Only the tt models at 27 °C and the two device sizes above were simulated. Other corners, temperatures, sizes and bulk biases were not run. The +20 mV sweeps enter the NBTI comparison only.

Run: `zigringvth shift-study --no-cache --report reports/shift_method.md`, zigringvth 0.1.0 at commit 64c660e, ngspice-45, 8 workers, 2026-12-20 16:47 UTC
