# fr_selector

fr_selector connects one digital power island, VCORE, to one of three shared
rails (VL, VM and VH at 1.2, 1.5 and 1.8 V) through a pfet switch array for
each rail, and moves the island from one rail to another while it keeps
running. On a move the array of the target rail is driven as the pass device
of an LDO whose target follows a controlled ramp, so VCORE moves at a bounded
slope and no current flows back into the rail being left. Between moves one
array is fully on and the other two are off.

The specification is signoff/selector.limits.toml. The selector is not
finished, and signoff/pending lists every part that is not built yet.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| VL, VM, VH | supply in | rails from three shared converters |
| VCORE | supply out | island supply, up to 10 mA with 100 pF |
| VDDC | supply in | control supply, the same net as VH at the level above |
| VSS | ground | ground and substrate |
| VSSB | ground | return of the pull-down path, joined to VSS at the level above |
| SEL[1:0] | in | target rail (0 VL, 1 VM, 2 VH, 3 ignored) |
| TR | in | a rising edge starts a move to SEL |
| TRIM[3:0] | in | ramp current trim, set once at test |
| EN | in | low puts the bias to sleep once no move runs, and the connected rail stays connected |
| BUSY | out | high from TR until the move has landed, and from power-on and each rise of EN until the bias is ready |

Digital pins swing between VSS and VDDC. TR is ignored while BUSY is high or
EN is low, and a TR that selects the present rail does nothing.

## Parts

| Part | State | Page |
| --- | --- | --- |
| switch arrays fr_pswitch_vl, fr_pswitch_vm, fr_pswitch_vh | drawn, extracted and judged by signoff/primitives.toml in CI | doc/pswitch.md |
| LDO driver fr_ldo | schematic, judged by `signoff sim` with the arrays' extraction | doc/ldo.md |
| comparator, ramp generator, bias, sequencer | not drawn yet | signoff/pending |
