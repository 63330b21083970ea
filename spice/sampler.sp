* StrongARM sampler
.subckt sampler dp dn clk q qb vdd vss

* Tail and input pair
Ntail tail clk vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: full decision in under 10 ps at ss_cold, small clock pin
Ninp midp dp tail vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: rail-to-rail input, so gain is not needed
Ninn midn dn tail vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; matches Ninp

* Cross-coupled latch
Nlatchp fallp falln midp vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: regeneration faster than the input pair discharge
Nlatchn falln fallp midn vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; matches Nlatchp
Nloadp fallp falln vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: holds the winning side high, little fight
Nloadn falln fallp vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; matches Nloadp

* Precharge on the low clock phase
Nprep fallp clk vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 78 ps of precharge time is ample
Npren falln clk vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; matches Nprep

* Output latch driven from both sides
Ninvpp sensep fallp vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: light load on the regenerating node
Ninvpn sensep fallp vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: light load on the regenerating node
Ninvnp sensen falln vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; matches Ninvpp
Ninvnn sensen falln vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; matches Ninvpn
Nqup q fallp vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: q rises one gate after the decision
Nqdown q sensen vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: q falls two gates after the decision
Nqbup qb falln vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; mirror of Nqup
Nqbdown qb sensep vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; mirror of Nqdown

* Weak keeper across q and qb
Nkeepqp q qb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: holds q through the precharge phase only
Nkeepqn q qb vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: holds q through the precharge phase only
Nkeepbp qb q vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; mirror of Nkeepqp
Nkeepbn qb q vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; mirror of Nkeepqn

* Wire load on local nets
Ctail tail vss {cwire*cscale}
Cmidp midp vss {cwire*cscale}
Cmidn midn vss {cwire*cscale}
Cfallp fallp vss {cwire*cscale}
Cfalln falln vss {cwire*cscale}
Csensep sensep vss {cwire*cscale}
Csensen sensen vss {cwire*cscale}
.ends
