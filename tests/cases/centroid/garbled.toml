# not TOML: the second header lacks a bracket and the last line its close
[[cell]]
name = "pair_centred"
[[cell.set]
name = "pair"
member = [{name = "A", gate = "A"}, {name = "B"
