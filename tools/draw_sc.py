from sheet import Sheet

P = dict(ws=1.0, w2=0.5, wt=0.42, wfb=2.0, wout=2.0, wrst=0.5, lsw=0.15, lvt=1)

s = Sheet('draw_sc.py')
ports = [('iopin', 'vdda'), ('iopin', 'vss'), ('ipin', 'vbeh'), ('ipin', 'vbel'), ('ipin', 'vcm'),
         ('iopin', 'inn'), ('iopin', 'out'), ('ipin', 'rst'), ('ipin', 'rstb'), ('ipin', 'p1'), ('ipin', 'p1b'),
         ('ipin', 'p1e'), ('ipin', 'p1eb'), ('ipin', 'p2d'), ('ipin', 'p2db'), ('ipin', 'p2v'), ('ipin', 'p2vb'),
         ('ipin', 'pout'), ('ipin', 'poutb')] + [('ipin', 'trim%d' % i) for i in range(5)]
for i, (kind, net) in enumerate(ports):
    s.pin(kind, -600, i * 40, net)

count = {'n': 0, 'p': 0}


def nmos(x, y, d, g, src, w, why, l=None):
    count['n'] += 1
    s.mos('MN%d' % count['n'], 'nfet_01v8', x, y, d, g, src, 'vss', w, l or P['lsw'], why)


def pmos(x, y, d, g, src, w, why, l=None):
    count['p'] += 1
    s.mos('MP%d' % count['p'], 'pfet_01v8', x, y, d, g, src, 'vdda', w, l or P['lsw'], why)


def tg(x, y, a, b, ctl, ctlb, wn, why, wp=None, lvt=False):
    if lvt:
        count['n'] += 1
        s.mos('MN%d' % count['n'], 'nfet_01v8_lvt', x, y, a, ctl, b, 'vss', wn, P['lsw'], why)
        count['p'] += 1
        s.mos('MP%d' % count['p'], 'pfet_01v8_lvt', x + 100, y, a, ctlb, b, 'vdda', wp or wn, 0.35, why)
        return
    nmos(x, y, a, ctl, b, wn, why)
    pmos(x + 100, y, a, ctlb, b, wp if wp is not None else wn, why)


row = [0]


def next_row():
    row[0] += 1
    return 200 * row[0]

# integrator
y = next_row()
s.mim('CINT', 0, y, 'inn', 'nint', 19.85, 14.85, 'cint 600 ff with the 0.15 um edge growth of the model')
tg(200, y, 'out', 'inn', 'p1e', 'p1eb', P['wfb'], 'offset-sampling switch, lvt because it passes 0.9 v at 1.71 v', lvt=P['lvt'])
tg(500, y, 'nint', 'out', 'pout', 'poutb', P['wout'], 'cint output switch, lvt because it passes 0.9 v at 1.71 v', lvt=P['lvt'])
tg(800, y, 'nint', 'inn', 'rst', 'rstb', P['wrst'], 'cint reset', lvt=P['lvt'])

# vbe set
y = next_row()
s.mim('CV', 0, y, 'inn', 'bv', 9.85, 9.85, 'cu 200 ff with the 0.15 um edge growth of the model')
nmos(200, y, 'bv', 'p1', 'vss', P['ws'], 'bottom plate to vss in phase 1')
nmos(400, y, 'bv', 'p2d', 'vss', P['w2'], 'bottom plate held at vss for bit 0, small for low injection')
tg(600, y, 'bv', 'vbeh', 'p2v', 'p2vb', P['w2'], 'bottom plate to vbeh for bit 1, small for low injection')

# delta-vbe set
y = next_row()
for k in range(5):
    s.mim('CD%d' % k, 200 * k - 1000, y, 'inn', 'bd', 9.85, 9.85, 'one of five cu units')
tg(200, y, 'bd', 'vbeh', 'p1', 'p1b', P['ws'], 'samples vbeh onto 1 pf')
tg(500, y, 'bd', 'vbeh', 'p2v', 'p2vb', P['w2'], 'holds vbeh for bit 1, small for low injection')
tg(800, y, 'bd', 'vbel', 'p2d', 'p2db', P['w2'], 'moves 1 pf to vbel for bit 0, small for low injection')

# trim complements
y = next_row()
for i in range(5):
    nmos(200 * i, y, 'trimb%d' % i, 'trim%d' % i, 'vss', 0.42, 'static trim inverter')
    pmos(200 * i + 100, y, 'trimb%d' % i, 'trim%d' % i, 'vdda', 0.84, 'static trim inverter')

# trim groups: units, sense and enable
groups = [(1, 'p', 'trim0', 'trimb0'), (2, 'p', 'trim1', 'trimb1'), (4, 'p', 'trim2', 'trimb2'),
          (8, 'p', 'trim3', 'trimb3'), (16, 'n', 'trimb4', 'trim4')]
for g, (units, sense, on, off) in enumerate(groups):
    y = next_row()
    bottom = 'bt%d' % g
    ra, rb = 'ra%d' % g, 'rb%d' % g
    first, second = ('vbel', 'vbeh') if sense == 'p' else ('vbeh', 'vbel')
    for k in range(units):
        s.mim('CT%d_%d' % (g, k), -1000 - 100 * k, y, 'inn', bottom, 1, 1, 'trim unit, 2.65 ff at tt because the model grows each edge by 0.15 um')
    tg(0, y, bottom, ra, 'p1', 'p1b', P['wt'], 'trim sampling switch')
    tg(200, y, bottom, ra, 'p2d', 'p2db', P['wt'], 'trim hold for bit 0')
    tg(400, y, bottom, rb, 'p2v', 'p2vb', P['wt'], 'trim transfer for bit 1')
    tg(600, y, ra, first, on, off, P['wt'], 'static reference select')
    tg(800, y, ra, 'vcm', off, on, P['wt'], 'unused units held on vcm')
    tg(1000, y, rb, second, on, off, P['wt'], 'static reference select')
    tg(1200, y, rb, 'vcm', off, on, P['wt'], 'unused units held on vcm')

# wire loads
nets = [('inn', '6f'), ('nint', '4f'), ('bv', '3f'), ('bd', '6f')] + \
       [('bt%d' % g, '2f') for g in range(5)] + [('ra%d' % g, '2f') for g in range(5)] + [('rb%d' % g, '2f') for g in range(5)]
for i, (net, c) in enumerate(nets):
    s.wire(1600 + 100 * i, 0, net, c)

s.write('atitherm_sc')
