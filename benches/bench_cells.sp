* Ranzel bench cells

* 50 ohm source, then two inverters for real edges
* The input node carries 1 fF, because a node of bare FinFET gates behind 50 ohm stalls the time step.
.subckt bench_buffer in out vdd vss first=4 second=8
Rsource in a 50
Ca a vss 1f
Np1 m a vdd vdd pmos_lvt nfin={first} l=21n asej={junction_area(first)} adej={junction_area(first)} psej={junction_perimeter(first)} pdej={junction_perimeter(first)}
Nn1 m a vss vss nmos_lvt nfin={first} l=21n asej={junction_area(first)} adej={junction_area(first)} psej={junction_perimeter(first)} pdej={junction_perimeter(first)}
Np2 out m vdd vdd pmos_lvt nfin={second} l=21n asej={junction_area(second)} adej={junction_area(second)} psej={junction_perimeter(second)} pdej={junction_perimeter(second)}
Nn2 out m vss vss nmos_lvt nfin={second} l=21n asej={junction_area(second)} adej={junction_area(second)} psej={junction_perimeter(second)} pdej={junction_perimeter(second)}
.ends

* One flop's data input, the next stage of a deser output
* The inner node carries a wire load, because a net of bare FinFET drains stalls the time step.
.subckt bench_flop_input in vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nn1 m in vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Cm m vss 0.5f
.ends
