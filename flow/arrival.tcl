# Provisional arrival window of d0..d7 at the logic's pins against both rdclk edges, ps
# These figures stand until the capture bench's transistor figures replace them (make arrivals).
set d_arrival(slow,min) 380
set d_arrival(slow,max) 430
set d_arrival(fast,min) 330
set d_arrival(fast,max) 390
