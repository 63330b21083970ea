Run time of the long ladder
===========================

The first long ladder had 160 sections with loss rungs in every fourth one, 7072 elements in all. A 13 ns transient of the ladder alone at a 0.5 ps step took 110 s of CPU in ngspice, close to the whole CPU budget of a lane run. Nearly two thirds of the cost was the loss rungs, whose inductors and internal nodes outnumber those of the plain LC sections.

Each group now spans eight sections, so half as many sections carry rungs. The ladder has 5312 elements and the same transient takes 53 to 69 s, depending on the machine's load. Fewer sections were tried and rejected: with 128 the pulse stays within 2.5 % of a four-times finer ladder, but SDD21 grows a 6 dB bump near 20 GHz. The figures come from a timing deck of the ladder with 50 Ω sources and loads. No corner applies.

The 5312-element ladder still cost a fifth of the lane's transient. In a 2 ns transient of the whole
lane at tt, replacing it by a ladder of 16 sections cut the lane's CPU time by about a quarter, nearly
all of it in the time that ngspice spends loading the matrix. Each run of plain sections between two
lossy ones is now one lossless transmission line per conductor, and each lossy section carries its
group's coupling. The long ladder has 2392 elements. A 13 ns transient of the ladder alone takes 37 s
of CPU against 71 s for the 5312-element ladder, and a 2 ns lane transient at tt 170 s against 191 s,
each pair run one after the other. The pulse still matches the inverse FFT of the model's S21 within
0.01 % of its peak, and a line four times finer within 0.9 %.
