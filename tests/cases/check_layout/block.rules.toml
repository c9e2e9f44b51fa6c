cell = "block"

[ring]
net            = "VSS"
enclose        = ["M1"]
contact_gap_um = 1.0

[[shield]]
net         = "SIG"
route       = "Metal4"
below       = "Metal3"
above       = "Metal5"
by          = "VSS"
via_zone_um = 2.0
terminals   = ["RZ"]
reach_um    = 0.5
