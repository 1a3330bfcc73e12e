# The ring calibration as committed before the split fit existed, for the refusal test
# Generated file. Run the generator below again to change it.
# Generator: zigringvth calibrate
# Run: `zigringvth calibrate`, zigringvth 0.1.0 at commit f801477, ngspice-45, 8 workers, 2026-12-20 16:56 UTC

generator = "zigringvth calibrate"
run = "`zigringvth calibrate`, zigringvth 0.1.0 at commit f801477, ngspice-45, 8 workers, 2026-12-20 16:56 UTC"
tp = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]
tn = [-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1]

[geometry]
stages = 11
k = 20
m = 30
vdd = 1.8

[t0]
b = [[0.8892035058627166, 0.5179805617832509, 0.6651556225957588], [0.5843282947119914, 0.0940489584956995, 0.06825985584390791], [0.5125570330849571, -0.036475417558265534, 0.4109068333337989]]

[t12]
b = [[0.32062226657844717, -0.021450144347670563, -0.6442172682063373], [0.43241149410623164, 0.20411016244371458, -0.9293541172627399], [0.8151426571962507, 0.4033489276714698, 0.5586009872133478]]
