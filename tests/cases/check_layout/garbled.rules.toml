cell = "miller_ota"

[ring
net = "VSS"
enclose = ["M1", "M2"
contact_gap_um = 1.5
