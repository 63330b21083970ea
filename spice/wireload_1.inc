* Wire-load factor: the first estimate of every wire load (spice/ranzel.inc)
.param wireload=1
