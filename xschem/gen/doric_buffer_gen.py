import sys
from pathlib import Path
items = []
def mos(kind, name, d, g, s, b, w, l, ng, reason, x, y):
    items.append((kind, name, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), reason, x, y))
def cmim(name, a, bb, side, reason, x, y):
    items.append(('cmim', name, dict(c0=a, c1=bb), dict(w=side, l=side), reason, x, y))
N, P = 'nmos', 'pmos'

# bias, row 0
mos(N, 'MB0', 'ibias', 'ibias', 'vss', 'vss', '16u', '12u', 8, 'ibias diode, 1 uA per 2u finger like every NMOS mirror, L 12u for flicker and offset in the sinks', 0, 0)
mos(N, 'MB1', 'pbias', 'ibias', 'vss', 'vss', '6u', '12u', 3, '3 uA into the pbias diode', 1, 0)
mos(P, 'MB2', 'pbias', 'pbias', 'vdd', 'vdd', '6u', '2u', 3, 'pbias diode, 2u fingers like the tail', 2, 0)
mos(P, 'MB3', 'ncasc', 'pbias', 'vdd', 'vdd', '6u', '2u', 3, '3 uA into the ncasc stack', 3, 0)
mos(N, 'MB4', 'ncasc', 'ncasc', 'ncasc_low', 'vss', '12u', '1u', 1, 'NMOS cascode replica at its current density', 4, 0)
mos(N, 'MB5', 'ncasc_low', 'ncasc', 'vss', 'vss', '1u', '8u', 1, 'in triode, keeps the sinks 0.18 V or more above saturation', 5, 0)
mos(N, 'MB6', 'pcasc', 'ibias', 'vss', 'vss', '6u', '12u', 3, '3 uA out of the pcasc stack', 6, 0)
mos(P, 'MB7', 'pcasc', 'pcasc', 'pcasc_high', 'vdd', '8u', '1u', 1, 'PMOS cascode replica at its current density', 7, 0)
mos(P, 'MB8', 'pcasc_high', 'pcasc', 'vdd', 'vdd', '2.5u', '5.5u', 1, 'in triode, sets the loads 0.1 V or more above saturation at ss cold and leaves the cascodes as much at ff hot', 8, 0)

# first stage, rows 1 and 2
mos(P, 'MT', 'tail', 'pbias', 'vdd', 'vdd', '20u', '2u', 10, 'tail 10 uA', 0, 1)
mos(P, 'MI1', 'fold_inp', 'inp', 'tail', 'tail', '80u', '2u', 8, '5 uA in weak inversion, so the tail keeps its headroom at 1.04 V in', 1, 1)
mos(P, 'MI2', 'fold_inn', 'inn', 'tail', 'tail', '80u', '2u', 8, '5 uA in weak inversion, so the tail keeps its headroom at 1.04 V in', 2, 1)
mos(N, 'MS1', 'fold_inp', 'ibias', 'vss', 'vss', '40u', '12u', 20, 'folding sink 20 uA, long for flicker and offset', 3, 1)
mos(N, 'MS2', 'fold_inn', 'ibias', 'vss', 'vss', '40u', '12u', 20, 'folding sink 20 uA, long for flicker and offset', 4, 1)
mos(N, 'MC1', 'stage1', 'ncasc', 'fold_inp', 'vss', '60u', '1u', 4, '15 uA, gm over three times the input device, so the inner loop at the compensation node stays damped', 5, 1)
mos(N, 'MC2', 'mirror', 'ncasc', 'fold_inn', 'vss', '60u', '1u', 4, '15 uA, matches MC1', 6, 1)
mos(P, 'MP1', 'stage1', 'pcasc', 'load_inp', 'vdd', '40u', '1u', 2, 'PMOS cascode 15 uA, wide for a low saturation voltage', 0, 2)
mos(P, 'MP2', 'mirror', 'pcasc', 'load_inn', 'vdd', '40u', '1u', 2, 'PMOS cascode 15 uA, matches MP1', 1, 2)
mos(P, 'ML1', 'load_inp', 'mirror', 'vdd', 'vdd', '30u', '3u', 2, 'load 15 uA, area for offset and flicker, kept small enough to hold the mirror pole near 20 MHz', 2, 2)
mos(P, 'ML2', 'load_inn', 'mirror', 'vdd', 'vdd', '30u', '3u', 2, 'load 15 uA, matches ML1', 3, 2)

# output stage
mos(P, 'MO', 'out', 'stage1', 'vdd', 'vdd', '24u', '1u', 3, 'about 56 uA with the load, narrow so that its Vsg leaves room for load and cascode at ff hot', 4, 2)
mos(N, 'MK', 'out', 'ibias', 'vss', 'vss', '40u', '12u', 20, 'output sink 20 uA', 5, 2)
cmim('CC', 'out', 'fold_inp', '45u', 'Cc 3.0 pF into the cascode source, no Miller cap on stage1', 6, 2)

# hold while enable is low
mos(P, 'MEP', 'hold', 'enable', 'vdd', 'vdd', '1u', '1u', 1, 'enable inverter, off when released', 0, 3)
mos(N, 'MEN', 'hold', 'enable', 'vss', 'vss', '1u', '1u', 1, 'enable inverter, in triode at zero current when released', 1, 3)
mos(P, 'MH1', 'stage1', 'enable', 'vdd', 'vdd', '8u', '0.5u', 1, 'off when released, and when held it pulls stage1 to vdd against the whole folding current from 1 V of supply up', 2, 3)
mos(N, 'MH2', 'out', 'hold', 'vss', 'vss', '2u', '1u', 1, 'off when released, and when held it keeps vref near 0 V under a light load', 3, 3)

out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
out.append('T {Written by xschem/gen/doric_buffer_gen.py, not by hand} -400 -500 0 0 0.2 0.2 {}')
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('ipin', 'ibias'), ('ipin', 'enable')]
for i, (k, n) in enumerate(ports):
    out.append(f'C {{{k}.sym}} -400 {-400 + 20*i} 0 0 {{name=p{i+1} lab={n}}}')
out.append('T {BIAS} -60 -180 0 0 0.4 0.4 {}')
out.append('T {FIRST STAGE AND OUTPUT} -60 70 0 0 0.4 0.4 {}')
out.append('T {HOLD} -60 680 0 0 0.4 0.4 {}')
count = 0
def label(x, y, net, right):
    global count
    count += 1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} sig_type=std_logic lab={net}}}')
for kind, name, pins, par, reason, col, row in items:
    x, y = 320*col, -100 + 250*row + (row >= 1)*100
    if kind in ('nmos', 'pmos'):
        off = dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)) if kind == 'nmos' else dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0))
        out.append(f'C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={par["l"]} w={par["w"]} ng={par["ng"]} m=1 model=sg13_hv_{kind} spiceprefix=X}}')
        text = f'{par["w"]}/{par["l"]}: {reason}'
    else:
        off = dict(c0=(0, -30), c1=(0, 30))
        out.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={par["w"]} l={par["l"]} m=1 spiceprefix=X}}')
        text = f'{par["w"]} x {par["l"]}: {reason}'
    for pin, (dx, dy) in off.items():
        label(x + dx, y + dy, pins[pin], dx >= 0 and pin != 'G')
    if text:
        out.append(f'T {{{text}}} {x - 60} {y + 50} 0 0 0.12 0.12 {{}}')
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
(folder / 'doric_buffer.sch').write_text('\n'.join(out) + '\n')
