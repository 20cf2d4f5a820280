import sys
from pathlib import Path

from sheet import Sheet

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
P = dict(
    wsrc='5u', lsrc='3u', wcas='10u', lcas='1u', wsen='0.5u', lsen='4.8u',
    wmst='2.5u', wmcas='5u', wdrv='12.8u', ldrv='10u',
    wrt='0.625u', wrr='1u', lrr='13u', wrq='2u', lrq='2u', chw='30u',
    wpb='0.625u', wnb='2u', lnb='10u', wpd='1u', lpd='12u',
    r1l='26.2u', r2l='157u', rw='1u',
    ccw='50u', ccl='50u', rzl='30.7u',
    wtail='6.25u', win='160u', lin='2u', wld='16u', lld='10u',
)


def core(p):
    s = Sheet()
    for k, n in (('io', 'vdd'), ('io', 'vss'), ('out', 'vpg'), ('in', 'vdrv'), ('out', 'ina'),
                 ('out', 'inb'), ('out', 'top'), ('in', 'bot'), ('out', 'ibias')):
        s.port(k, n)
    x = 0
    src = 'W=%s L=%s: 8 uA at Vsg 1.25 V, small gate area keeps the vpg pole high' % (p['wsrc'], p['lsrc'])
    cas = 'W=%s L=%s: cascode for PSRR, short L for headroom' % (p['wcas'], p['lcas'])
    for i, (mid, drain) in enumerate((('sa', 'ina'), ('sb', 'inb'), ('sc', 'top'), ('si', 'ibias'))):
        name = 'ABCI'[i]
        s.dev('pmos', x, 0, 'MP' + name, dict(S='vdd', G='vpg', D=mid, B='vdd'),
              src if i == 0 else 'same as MPA, unit source', w=p['wsrc'], l=p['lsrc'])
        s.dev('pmos', x, 120, 'MC' + name, dict(S=mid, G='vpc', D=drain, B='vdd'),
              cas if i == 0 else 'same as MCA', w=p['wcas'], l=p['lcas'])
        x += 800

    # master and driver
    s.dev('pmos', x, 0, 'MPM', dict(S='vdd', G='vpg', D='sm', B='vdd'),
          'W=%s: half a unit, 4 uA sets vpg' % p['wmst'], w=p['wmst'], l=p['lsrc'])
    s.dev('pmos', x, 120, 'MCM', dict(S='sm', G='vpc', D='vpg', B='vdd'),
          'W=%s: matches the units Vsd' % p['wmcas'], w=p['wmcas'], l=p['lcas'])
    s.dev('nmos', x, 240, 'MNC', dict(D='vpg', G='ncas', S='ndrv', B='vss'),
          'W=12.8u L=2u: cascode, driver Vds kept off vdd', w='12.8u', l='2u')
    s.dev('nmos', x, 360, 'MND', dict(D='ndrv', G='vdrv', S='vss', B='vss'),
          'W=%s L=%s: Vgs at 4 uA matches the OTA load' % (p['wdrv'], p['ldrv']),
          w=p['wdrv'], l=p['ldrv'])
    x += 800

    # cascode bias
    s.dev('pmos', x, 0, 'MBP', dict(S='vdd', G='vpg', D='ncas', B='vdd'),
          'W=%s: 1 uA for the cascode bias' % p['wpb'], w=p['wpb'], l=p['lsrc'])
    s.dev('nmos', x, 80, 'MBN0', dict(D='ncas', G='ncas', S='nb', B='vss'),
          'W=4u L=2u: stacked diode, driver cascode gate', w='4u', l='2u')
    s.dev('nmos', x, 160, 'MBN1', dict(D='nb', G='nb', S='vss', B='vss'),
          'W=%s L=%s: mirror, long L' % (p['wnb'], p['lnb']), w=p['wnb'], l=p['lnb'])
    s.dev('nmos', x, 280, 'MBN2', dict(D='vpc', G='nb', S='vss', B='vss'),
          'same as MBN1', w=p['wnb'], l=p['lnb'])
    s.dev('pmos', x + 800, 120, 'MBD', dict(S='vdd', G='vpc', D='vpc', B='vdd'),
          'W=%s L=%s: weak diode, one cascode Vsg plus about 0.5 V' % (p['wpd'], p['lpd']),
          w=p['wpd'], l=p['lpd'])
    x += 1600

    # bipolars and resistors
    for i in range(4):
        s.dev('npn', x + 160 * i, 0, 'Q1%d' % i, dict(C='ina', B='ina', E='vss', S='vss'),
              '')
    s.text(x, -80, 'Q1, 4 units at 2 uA. Every npn13G2 has selft=0, since 0.25 to 2 uA heats nothing')
    s.dev('rppd', x, 200, 'R1', dict(P='inb', M='q2'),
          'w=%s l=%s: 6.8 kOhm, I0 = NF VT ln 8 / R1 = 8.1 uA' % (p['rw'], p['r1l']), w=p['rw'], l=p['r1l'], body='vss')
    for i in range(32):
        s.dev('npn', x + 160 * (i % 8), 400 + 120 * (i // 8), 'Q2%02d' % i, dict(C='q2', B='q2', E='vss', S='vss'),
              '')
    s.text(x, 320, 'Q2, 32 units, area ratio 8')
    s.dev('rppd', x, 1000, 'R2', dict(P='bot', M='q3'),
          'w=%s l=%s: 40.4 kOhm, equal tap voltage at -40 and 125 C at code 16' % (p['rw'], p['r2l']), w=p['rw'], l=p['r2l'], body='vss')
    for i in range(4):
        s.dev('npn', x + 160 * i, 1200, 'Q3%d' % i, dict(C='q3', B='q3', E='vss', S='vss'),
              '')
    s.text(x, 1120, 'Q3, 4 units as Q1')
    x += 1400

    # loop compensation and wire loads
    s.dev('cmim', x, 0, 'CC', dict(c0='vdrv', c1='nz'),
          '%s x %s: 3.8 pF, dominant pole of the loop' % (p['ccw'], p['ccl']), w=p['ccw'], l=p['ccl'])
    s.dev('rppd', x, 200, 'RZ', dict(P='nz', M='vss'),
          'w=1u l=%s: 8 kOhm, zero near 5 MHz for phase margin' % p['rzl'], w='1u', l=p['rzl'], body='vss')
    for i, (net, c) in enumerate((('vpg', '50f'), ('ina', '30f'), ('inb', '30f'), ('top', '30f'),
                                  ('bot', '30f'), ('ibias', '50f'))):
        s.dev('cpara', x + 200 + 120 * i, 400, 'CW%d' % i, dict(c0=net, c1='vss'), '', c=c)
    s.text(x + 200, 320, 'wire loads')
    s.write(OUT / 'doric_core.sch')


def ota(p):
    s = Sheet()
    for k, n in (('io', 'vdd'), ('io', 'vss'), ('in', 'inp'), ('in', 'inn'), ('out', 'out'), ('in', 'vbp')):
        s.port(k, n)
    s.dev('pmos', 400, 0, 'MT', dict(S='vdd', G='vbp', D='tail', B='vdd'),
          'W=%s L=%s: 10 uA tail from vpg, for 25 nV/rtHz' % (p['wtail'], p['lsrc']), w=p['wtail'], l=p['lsrc'])
    s.dev('pmos', 0, 150, 'M1', dict(S='tail', G='inp', D='d1', B='tail'),
          'W=%s L=%s: weak inversion pair, low thermal and flicker noise' % (p['win'], p['lin']), w=p['win'], l=p['lin'])
    s.dev('pmos', 800, 150, 'M2', dict(S='tail', G='inn', D='out', B='tail'),
          'same as M1', w=p['win'], l=p['lin'])
    s.dev('nmos', 0, 300, 'M3', dict(D='d1', G='d1', S='vss', B='vss'),
          'W=%s L=%s: long load, Vgs matches the core driver' % (p['wld'], p['lld']), w=p['wld'], l=p['lld'])
    s.dev('nmos', 800, 300, 'M4', dict(D='out', G='d1', S='vss', B='vss'),
          'same as M3', w=p['wld'], l=p['lld'])
    s.write(OUT / 'doric_ota.sch')


def startup(p):
    s = Sheet()
    for k, n in (('io', 'vdd'), ('io', 'vss'), ('io', 'vpg'), ('out', 'ready')):
        s.port(k, n)
    s.text(0, -120, 'In triode or off by design: MN2 (triode once the core runs), MK (off once the core runs), '
           'MRT and MRM (triode while ready), MH0 and MH1 (no current once ready), MHS, MIP and MIN (switches)')

    # kick
    s.dev('pmos', 0, 0, 'MS', dict(S='vdd', G='vpg', D='sense', B='vdd'),
          'W=%s L=%s: senses I0 / 16' % (p['wsen'], p['lsen']), w=p['wsen'], l=p['lsen'])
    s.dev('nmos', 0, 150, 'MN1', dict(D='sense', G='sense', S='vss', B='vss'),
          'W=1u L=10u: mirror input, long L', w='1u', l='10u')
    s.dev('nmos', 800, 150, 'MN2', dict(D='kick', G='sense', S='vss', B='vss'),
          'W=2u L=10u: twice the sense current', w='2u', l='10u')
    s.dev('pmos', 800, 0, 'MU', dict(S='vdd', G='vss', D='kick', B='vdd'),
          'W=0.5u L=200u: weak pull-up, about 0.2 uA', w='0.5u', l='200u')
    s.dev('nmos', 1600, 150, 'MK', dict(D='vpg', G='kick', S='vss', B='vss'),
          'W=0.5u L=80u: kick held under the master current', w='0.5u', l='80u')

    # supply detector
    s.dev('pmos', 0, 400, 'MRG', dict(S='vdd', G='vpg', D='vgr', B='vdd'),
          'W=%s L=%s: I0 / 16 into MRQ' % (p['wsen'], p['lsen']), w=p['wsen'], l=p['lsen'])
    s.dev('nmos', 0, 550, 'MRQ', dict(D='vgr', G='vgr', S='vss', B='vss'),
          'W=%s L=%s: diode, its Vgs falls with T' % (p['wrq'], p['lrq']), w=p['wrq'], l=p['lrq'])
    s.dev('pmos', 800, 400, 'MRT', dict(S='vdd', G='vpg', D='rs', B='vdd'),
          'W=%s L=%s: I0 / 8 at most, none before the core runs' % (p['wrt'], p['lsrc']), w=p['wrt'], l=p['lsrc'])
    s.dev('pmos', 800, 550, 'MRR', dict(S='rs', G='vgr', D='rd', B='rs'),
          'W=%s L=%s: strong inversion, Vsg rises with T as the Vgs of MRQ falls' % (p['wrr'], p['lrr']),
          w=p['wrr'], l=p['lrr'])
    s.dev('nmos', 800, 700, 'MRD', dict(D='rd', G='rd', S='vss', B='vss'), 'W=1u L=10u: mirror input', w='1u', l='10u')
    s.dev('nmos', 1600, 700, 'MRM', dict(D='hold', G='rd', S='vss', B='vss'), 'same as MRD', w='1u', l='10u')
    s.dev('pmos', 1600, 400, 'MRP', dict(S='vdd', G='vpg', D='hold', B='vdd'),
          'same as MS: the replica must pass I0 / 16 to pull hold low', w=p['wsen'], l=p['lsen'])
    s.dev('pmos', 2400, 100, 'MH0', dict(S='vdd', G='vss', D='hh0', B='vdd'),
          'W=0.5u L=200u: with MH1, 5 nA at 0.9 V and 125 C, more than the replica passes while the core current is a few nA',
          w='0.5u', l='200u')
    s.dev('pmos', 2400, 250, 'MH1', dict(S='hh0', G='vss', D='hh1', B='vdd'), 'same as MH0', w='0.5u', l='200u')
    s.dev('pmos', 2400, 400, 'MHS', dict(S='hh1', G='ready', D='hold', B='vdd'),
          'W=1u L=0.5u: drops MH0 and MH1 once ready, for hysteresis', w='1u', l='0.5u')
    s.dev('cmim', 3200, 250, 'CH', dict(c0='vdd', c1='hold'),
          '%s x %s: 1.35 pF, so that a fast ramp lifts hold with vdd against the channel charge of MH0 and MH1' % (p['chw'], p['chw']), w=p['chw'], l=p['chw'])
    s.dev('cmim', 3200, 700, 'CR', dict(c0='ready', c1='vss'),
          '10u x 10u: keeps ready low on a fast ramp against the drain of MIP', w='10u', l='10u')
    s.dev('cpara', 3520, 800, 'CW1', dict(c0='hold', c1='vss'), '', c='10f')
    s.dev('cpara', 3640, 800, 'CW2', dict(c0='vgr', c1='vss'), '', c='10f')
    s.text(3400, 720, 'wire loads')

    # ready
    s.dev('pmos', 2400, 600, 'MIP', dict(S='vdd', G='hold', D='ready', B='vdd'),
          'W=1u L=1u: weak, so that the inverter switches low', w='1u', l='1u')
    s.dev('nmos', 2400, 750, 'MIN', dict(D='ready', G='hold', S='vss', B='vss'), 'W=4u L=0.5u', w='4u', l='0.5u')
    s.write(OUT / 'doric_startup.sch')


if __name__ == '__main__':
    core(P)
    ota(P)
    startup(P)
