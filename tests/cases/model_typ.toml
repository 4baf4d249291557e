# model_typ.toml    loop model parameters, typical corner
#
# A test input typed from the project's bench logs, not a measurement.
# The pump curve is 0.447 mA times (e - 10.4 ps) with a 1% bow. Bands 18,
# 21, 23 and 27 are band 22's table moved by 25 MHz a code, the 0.5% band
# step, so that N of 19.2 and 20.16 each have a band.

[corner]
name        = "typ"
vdd         = 2.5
temperature = 27.0

[reference]
frequency       = 125000000.0
noise_10khz_dbc = -140.0
noise_floor_dbc = -155.0

[filter]
r1 = 14000.0
c1 = 7e-11
c2 = 2.2e-12
r3 = 10000.0
c3 = 7e-13

[pump]
error         = [
    -1e-10, -9.1667e-11, -8.3333e-11, -7.5e-11,
    -6.6667e-11, -5.8333e-11, -5e-11, -4.1667e-11,
    -3.3333e-11, -2.5e-11, -1.6667e-11, -8.333e-12,
    0.0, 8.333e-12, 1.6667e-11, 2.5e-11,
    3.3333e-11, 4.1667e-11, 5e-11, 5.8333e-11,
    6.6667e-11, 7.5e-11, 8.3333e-11, 9.1667e-11,
    1e-10,
]
charge        = [
    -4.89018e-14, -4.524834e-14, -4.158824e-14, -3.792236e-14,
    -3.425028e-14, -3.057155e-14, -2.688705e-14, -2.319634e-14,
    -1.949899e-14, -1.579586e-14, -1.208653e-14, -8.37055e-15,
    -4.6488e-15, -9.2085e-16, 2.81377e-15, 6.55414e-15,
    1.030072e-14, 1.405395e-14, 1.781295e-14, 2.157815e-14,
    2.535002e-14, 2.912764e-14, 3.291147e-14, 3.670196e-14,
    4.04982e-14,
]
level         = 1.15
zero_slope    = -2.8e-12
departure_rms = 1.3e-12
current       = 0.000447
boost_current = 0.00163
noise_density = 8e-23
on_time       = 9e-10
leakage       = 7e-11

[divider]
delay = 1.82e-10

[oscillator]
lag_share   = 0.141
lag_tau     = 8.25e-08
pn_1mhz_dbc = -117.0
corner_1f3  = 150000.0

[[band]]
code      = 18
vtune     = [0.5, 0.771, 1.042, 1.312, 1.583, 1.854, 2.125]
frequency = [4764650000.0, 4781690000.0, 4800430000.0, 4817560000.0, 4836080000.0, 4853070000.0, 4869430000.0]

[[band]]
code      = 21
vtune     = [0.5, 0.771, 1.042, 1.312, 1.583, 1.854, 2.125]
frequency = [4839650000.0, 4856690000.0, 4875430000.0, 4892560000.0, 4911080000.0, 4928070000.0, 4944430000.0]

[[band]]
code      = 22
vtune     = [0.5, 0.771, 1.042, 1.312, 1.583, 1.854, 2.125]
frequency = [4864650000.0, 4881690000.0, 4900430000.0, 4917560000.0, 4936080000.0, 4953070000.0, 4969430000.0]

[[band]]
code      = 23
vtune     = [0.5, 0.771, 1.042, 1.312, 1.583, 1.854, 2.125]
frequency = [4889650000.0, 4906690000.0, 4925430000.0, 4942560000.0, 4961080000.0, 4978070000.0, 4994430000.0]

[[band]]
code      = 27
vtune     = [0.5, 0.771, 1.042, 1.312, 1.583, 1.854, 2.125]
frequency = [4989650000.0, 5006690000.0, 5025430000.0, 5042560000.0, 5061080000.0, 5078070000.0, 5094430000.0]
