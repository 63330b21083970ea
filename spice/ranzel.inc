* Ranzel project parameters
.param cwire=0.15f
