Run time of the long ladder
===========================

The first long ladder had 160 sections with loss rungs in every fourth one, 7072 elements in all. A 13 ns transient of the ladder alone at a 0.5 ps step took 110 s of CPU in ngspice, close to the whole CPU budget of a lane run. Nearly two thirds of the cost was the loss rungs, whose inductors and internal nodes outnumber those of the plain LC sections.

Each group now spans eight sections, so half as many sections carry rungs. The ladder has 5312 elements and the same transient takes 53 to 69 s, depending on the machine's load. Fewer sections were tried and rejected: with 128 the pulse stays within 2.5 % of a four-times finer ladder, but SDD21 grows a 6 dB bump near 20 GHz. The figures come from a timing deck of the ladder with 50 Ω sources and loads. No corner applies.
