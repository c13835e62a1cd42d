[block]
name = "strongarm"
vdd = 1.2

[device.M0]
flavour = "lv_nmos"
l = 0.13
finger_w = 2.0
units = 2

[device.M1]
flavour = "lv_nmos"
l = 0.15
finger_w = 3.0
units = 6

[device.M2]
flavour = "lv_nmos"
l = 0.15
finger_w = 3.0
units = 6

[device.M3]
flavour = "lv_nmos"
l = 0.26
finger_w = 1.0
units = 2

[device.M4]
flavour = "lv_nmos"
l = 0.26
finger_w = 1.0
units = 2

[device.M5]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.8
units = 2

[device.M6]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.8
units = 2

[device.M7]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.5
units = 1

[device.M8]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.5
units = 1

[device.M9]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.8
units = 1

[device.M10]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.8
units = 1

[device.MC1]
flavour = "lv_nmos"
l = 0.13
finger_w = 0.25
units = 2

[device.MC2]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.5
units = 2

[device.MP0]
flavour = "lv_pmos"
l = 0.13
finger_w = 1.0
units = 2

[device.MP1]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.8
units = 4

[device.MP2]
flavour = "lv_pmos"
l = 0.13
finger_w = 0.8
units = 4

[device.MP3]
flavour = "lv_nmos"
l = 0.13
finger_w = 0.5
units = 1

[device.MP4]
flavour = "lv_nmos"
l = 0.13
finger_w = 0.5
units = 1

[device.MA1]
flavour = "lv_nmos"
l = 0.13
finger_w = 1.0
units = 1

[device.MA2]
flavour = "lv_nmos"
l = 0.13
finger_w = 1.0
units = 1
