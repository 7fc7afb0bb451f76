from sheet import Sheet

P = dict(win=0.5, lin=0.2, wtail=0.42, ltail=0.5, wxn=1.0, wxp=1.0, wpre=0.5, wgn=0.84, wgp=0.84)

s = Sheet('draw_comp.py')
for i, (kind, net) in enumerate([('iopin', 'vdda'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'),
                                 ('ipin', 'strobe'), ('opin', 'bit'), ('opin', 'bitb')]):
    s.pin(kind, -400, i * 40, net)

# strongarm
s.mos('MN0', 'nfet_01v8', 100, 600, 'ct', 'strobe', 'vss', 'vss', P['wtail'], P['ltail'], 'clocked tail, weak so that the decision spreads over a few nanoseconds')
s.mos('MN1', 'nfet_01v8', 0, 400, 'xp', 'inp', 'ct', 'vss', P['win'], P['lin'], 'input pair, small for low kickback')
s.mos('MN2', 'nfet_01v8', 200, 400, 'xn', 'inn', 'ct', 'vss', P['win'], P['lin'], 'input pair, small for low kickback')
s.mos('MN3', 'nfet_01v8', 0, 200, 'outn', 'outp', 'xp', 'vss', P['wxn'], 0.15, 'latch nmos')
s.mos('MN4', 'nfet_01v8', 200, 200, 'outp', 'outn', 'xn', 'vss', P['wxn'], 0.15, 'latch nmos')
s.mos('MP3', 'pfet_01v8', 0, 0, 'outn', 'outp', 'vdda', 'vdda', P['wxp'], 0.15, 'latch pmos')
s.mos('MP4', 'pfet_01v8', 200, 0, 'outp', 'outn', 'vdda', 'vdda', P['wxp'], 0.15, 'latch pmos')
s.mos('MP5', 'pfet_01v8', 400, 0, 'outn', 'strobe', 'vdda', 'vdda', P['wpre'], 0.15, 'precharge')
s.mos('MP6', 'pfet_01v8', 600, 0, 'outp', 'strobe', 'vdda', 'vdda', P['wpre'], 0.15, 'precharge')
s.mos('MP7', 'pfet_01v8', 400, 200, 'xp', 'strobe', 'vdda', 'vdda', P['wpre'], 0.15, 'precharge')
s.mos('MP8', 'pfet_01v8', 600, 200, 'xn', 'strobe', 'vdda', 'vdda', P['wpre'], 0.15, 'precharge')

# kickback filter
s.mim('CK', 100, 800, 'inn', 'vss', 22, 22, 'soaks the strobe kick on vcm, which has no other capacitance here')

# output buffers, equal loads on both latch nodes whatever the stored bit
s.mos('MPI1', 'pfet_01v8', 900, 0, 'setp', 'outn', 'vdda', 'vdda', P['wgp'], 0.15, 'buffer, keeps the sr load off outn')
s.mos('MNI1', 'nfet_01v8', 900, 200, 'setp', 'outn', 'vss', 'vss', P['wgn'], 0.15, 'buffer, keeps the sr load off outn')
s.mos('MPI2', 'pfet_01v8', 1100, 0, 'resetp', 'outp', 'vdda', 'vdda', P['wgp'], 0.15, 'buffer, keeps the sr load off outp')
s.mos('MNI2', 'nfet_01v8', 1100, 200, 'resetp', 'outp', 'vss', 'vss', P['wgn'], 0.15, 'buffer, keeps the sr load off outp')

# sr latch of two nors
for x, out, a, b, tag in [(1400, 'bit', 'resetp', 'bitb', 'q'), (1800, 'bitb', 'setp', 'bit', 'qb')]:
    s.mos('MPA_' + tag, 'pfet_01v8', x, 0, 'n' + tag, a, 'vdda', 'vdda', 2 * P['wgp'], 0.15, 'nor pull-up')
    s.mos('MPB_' + tag, 'pfet_01v8', x, 200, out, b, 'n' + tag, 'vdda', 2 * P['wgp'], 0.15, 'nor pull-up')
    s.mos('MNA_' + tag, 'nfet_01v8', x + 200, 200, out, a, 'vss', 'vss', P['wgn'], 0.15, 'nor pull-down')
    s.mos('MNB_' + tag, 'nfet_01v8', x + 200, 400, out, b, 'vss', 'vss', P['wgn'], 0.15, 'nor pull-down')

for i, (net, c) in enumerate([('ct', '2f'), ('xp', '2f'), ('xn', '2f'), ('outp', '3f'), ('outn', '3f'),
                              ('setp', '2f'), ('resetp', '2f'), ('bit', '5f'), ('bitb', '3f')]):
    s.wire(2200 + 100 * i, 0, net, c)

s.write('atitherm_comp')
