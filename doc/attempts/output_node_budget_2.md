# output_node_budget, attempt 2: pair units at L = 0.5 um

The input and control pairs' units were lengthened from L = 0.21 um to 0.5 um, to lower their DIBL. The budget
fell to 23 to 30 %, still above 10 %, and VG1 fell to 7 to 74 mV, which railed the gate servo at every corner.
The change was not kept. The figures are those recorded with the corner redesign (commit 271b082, op bench) and in
the design notes, section Open items.
