# the sets of the cells of make_cases.py

[[cell]]
name = "pair_centred"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell]]
name = "pair_inside"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell]]
name = "pair_past"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell]]
name = "two_sets"

[[cell.set]]
name = "near"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell.set]]
name = "far"
device = "mos"
member = [{name = "C", gate = "C"}, {name = "D", gate = "D"}]

[[cell]]
name = "stack"

[[cell.set]]
name = "mirror"
device = "mos"
member = [{name = "in", gate = "G", drain = "OUT1", cascode = "K"}, {name = "out", gate = "G", drain = "OUT2", cascode = "K"}]

[[cell.set]]
name = "cascode"
device = "mos"
member = [{name = "in", gate = "K", drain = "OUT1"}, {name = "out", gate = "K", drain = "OUT2"}]

[[cell]]
name = "stack_end"

[[cell.set]]
name = "mirror"
device = "mos"
member = [{name = "in", gate = "G", drain = "OUT1", cascode = "K"}, {name = "out", gate = "G", drain = "OUT2", cascode = "K"}]

[[cell]]
name = "mim_quad"

[[cell.set]]
name = "sections"
device = "mim"
member = [{name = "T1", top = "T1"}, {name = "T2", top = "T2"}]

[[cell]]
name = "pnp_row"

[[cell.set]]
name = "pair"
device = "pnp"
member = [{name = "E1", emitter = "E1"}, {name = "E2", emitter = "E2"}]

[[cell]]
name = "only_a"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell]]
name = "no_device"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

# a gate in two members
[[cell]]
name = "pair_twice"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "again", gate = "A"}]

# not drawn
[[cell]]
name = "pair_absent"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell]]
name = "pair_bjt"

[[cell.set]]
name = "pair"
device = "bjt"
member = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]

[[cell]]
name = "pair_single"

[[cell.set]]
name = "pair"
device = "mos"
member = [{name = "A", gate = "A"}]
