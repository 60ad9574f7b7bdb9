# output_node_budget, attempt 1: GM2 on pfet_01v8_lvt

GM2's half-pairs were moved from pfet_01v8 to pfet_01v8_lvt 48/4 units, which took GM2's well junction off the
outputs: its conductance at ff_hot fell from 16.8 nS in the first design to under 0.1 nS. The budget then read
36 to 46 % against 10 %, because the rest of the outputs' conductance is the input and control pairs' DIBL at
L = 0.21 um (about 16 % of G2) and the loads' output conductance. The change was kept. The figures are those
recorded with the corner redesign (commit 271b082, op bench, extracted core, with GM2, bias and test-mode
schematics) and in the design notes, section Open items.
