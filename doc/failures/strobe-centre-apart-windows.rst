Strobe centring with the samplers' windows apart
================================================

``strobe_centre`` needed a run of strobe codes in which both samplers of the reference bit were
error-free, at trim 0 and at trim 15, before it could solve for the trim. The ``model`` bench puts the
strobe receiver's 12 mV offset and the 5 ps duty-cycle error at their limits. At ss_cold the two
samplers then fired 14.3 ps apart at trim 8 and 20.7 ps apart at trim 15, more than D3's training window
of 20.5 ps. The sweep at trim 15 found no common run, and 19 of 20 trainings stopped with cause 3
(``signoff sim signoff/ranzel.toml model --corner ss_cold``, run folder
``build/signoff/model-corners``).

Centring now keeps each sampler's own runs and pairs the two runs, one of each sampler, that lie closest
in code. The two windows need not overlap at any trim. The same bench at ss_cold now trains all 20 seeds
with a residual skew of 0.081 UI (run folder ``build/signoff/centre-model-slow``). The logic bench's case
of 10 ps windows 13 ps apart at trim 8 covers it, and fails with cause 3 on the old module.
