[block]
name = "strongarm"
vdd = 1.2

[device.M0
flavour = "lv_nmos"
l = 0.13
