* Wire-load factor: one and a half times the first estimate of every wire load, for the margin report (spice/ranzel.inc)
.param wireload=1.5
