# What the trim array costs

The trim array must cost at most 0.5 mV of VOUT and 2 degrees of phase margin. Each figure below compares the landed circuit before the trim (commit 47d0b6e, CFF on fb, fb at 18/36) with the circuit carrying the trim at code 1000, both with erramp and sdbuf_fb extracted, on the nominal devices. The runs before the trim were made by hand with `signoff sim signoff/carrierrail.toml BENCH --corner C --samples 0` and read from their run folders; each table says where the other side comes from.

## VOUT

The accuracy bench's four readings at ff_hot (3.6 V, 85 C, fast passives), where the gate leakage of the switches is largest, rerun from the run folders with the simulator's shunt `rshunt=1e11` raised to 1e15 (see below). "Before" is a hand run at commit 47d0b6e with the divider as its schematic; "with the trim" is the clean-clone CI at commit 7e753c4, with the divider extracted, its switches' PMOS 1 um:

| Reading | Before, V | With the trim, V | Cost, mV |
|---|---|---|---|
| 1 uA, VIN 1.8 V | 1.199525 | 1.199566 | +0.041 |
| 1 mA, VIN 1.8 V | 1.191006 | 1.191044 | +0.038 |
| 1 uA, VIN 3.6 V | 1.200650 | 1.200691 | +0.041 |
| 1 mA, VIN 3.6 V | 1.193196 | 1.193235 | +0.039 |

The divider alone, forced to 1.2 V at tt with no shunt, gives fb 14 uV under the old divider's (the rounding of the fine pieces' lengths and their contact resistance), which is +0.03 mV at VOUT. So about 0.01 mV at ff_hot is the switches' gate leakage. An earlier form with 2 um PMOS switches (schematic, hand run) cost +0.108 mV at ff_hot and +0.032 mV at tt, so about 0.07 mV of leakage, and with 4 um switches it cost about 0.5 mV with the shunt in. The switches change state only at the en_bias edge, 32 cycles before en_loop, so no charge is injected while the loop regulates.

The shunt matters here. signoff's runs carry `rshunt=1e11`, which puts 100 Gohm from every node to ground, and the trim array adds about 30 nodes near 0.6 V to the divider (15 more string nodes and the tree's 14). With the shunt the comparison with 2 um switches read +0.47 mV at tt and +0.40 mV at ff_hot, and taking the switches out of the new divider (fb tied to t8) still left +0.31 mV of it, so that part is the shunt on the string's extra nodes, not the circuit. The rows keep the shunt, so their VOUT reads about 0.8 mV high against the circuit without it (1.200105 V against 1.199291 V at tt, 1 uA, 1.8 V, 2 um switches).

## Ground current

The iq bench read 2.7744 uA at tt before the trim (clean-clone CI at commit 1529e74) and 2.7742 uA with it (clean-clone CI at commit 7e753c4), so the array adds nothing measurable against the 0.05 uA allowed. The string keeps its 36 units' worth of resistance, and the switches and inverters draw only from VDDC.

## Phase margin

The loop bench at code 1000, "before" from hand runs at commit 47d0b6e (divider as schematic) and "with the trim" from the clean-clone CI at commit 7e753c4 (divider extracted, PMOS 1 um, CFF on fb past the switches):

| Corner | 100 uA, deg | 300 uA, deg | 1 mA, deg |
|---|---|---|---|
| tt, before | 66.66 | 65.77 | 71.90 |
| tt, with the trim | 66.41 | 65.46 | 71.65 |
| ss_cold, before | 73.18 | 73.30 | 78.48 |
| ss_cold, with the trim | 73.03 | 73.04 | 78.26 |
| ff_hot, before | 66.04 | 64.69 | 70.78 |
| ff_hot, with the trim | 65.79 | 64.36 | 70.41 |

The cost is 0.4 degrees at most. At code 0000, where VOUT is 39 mV lower, ss_cold read 72.20, 72.53 and 77.92 degrees (`signoff sim ... loop --corner ss_cold --at code=0`, divider extracted, PMOS 1 um), a degree under code 1000. 1 uA and 10 uA moved by under 0.5 degrees.

Two earlier forms of the array missed the 2 degrees (design notes): with CFF on the code 1000 tap and 1 um switches, ss_cold lost 3.2 degrees at 300 uA and 4.9 degrees at 1 mA, and 8.4 degrees at code 0000; with 4 um switches it lost 1.3 degrees at 1 mA but 5.3 degrees at code 0000. erramp's input reads about 3.9 pF at 1 kHz and 2.1 pF at 100 kHz with its Miller part (ss_cold, 300 uA, from the voltage injection's current), and any resistance between CFF and that input makes a pole with it.
