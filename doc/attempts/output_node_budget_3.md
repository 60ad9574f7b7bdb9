# output_node_budget, attempt 3: each load as two LU in series

Each output load unit was replaced by two LU in series, to raise the loads' output resistance. The budget fell to
31 to 40 %, still above 10 %, and the lower device of each stack went into triode (saturation margin -100 mV).
The change was not kept. The figures are those recorded with the corner redesign (commit 271b082, op bench) and in
the design notes, section Open items.
