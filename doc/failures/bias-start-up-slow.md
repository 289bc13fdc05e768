# Bias start-up took 0.8 us

With a 20 pF filter capacitor, the bias's mirror gates were slewed by only 20 uA during start-up and took 0.8 us to settle, against the 80 reference cycles (320 ns) that the sequencer allows.

Fix: 5 pF with 320 kohm keeps the pole near 100 kHz, and vbp now crosses its level at 206 ns with bias_fast set (a start-up run of the bias cell alone at typical, schematic; that deck is not kept in the tree).
