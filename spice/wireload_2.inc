* Wire-load factor: twice the first estimate of every wire load, the loads that a layout would roughly add (spice/ranzel.inc)
.param wireload=2
