from sheet import Sheet

P = dict(
    wd=2, ld=4,          # iota diode
    wtop=16, ltop=4,     # folded sources
    wleg=4,              # tail bias leg
    wnd=2, lnd=2,        # nmos diode
    wtail=10,
    win=10, lin=1,       # input pair
    wcp=8, lcp=1,        # pmos cascodes
    wcpd=0.5, lcpd=4,    # vcp diode
    wcn=4, lcn=1,        # nmos cascodes
    wcnd=0.5, lcnd=4,    # vcn diode
    wbot=2, lbot=2,      # nmos mirror
    wsw=0.5,
    cbw=16,
)

s = Sheet('draw_ota.py')
for i, (kind, net) in enumerate([('iopin', 'vdda'), ('iopin', 'vss'), ('ipin', 'en'), ('ipin', 'enb'),
                                 ('iopin', 'iota'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out')]):
    s.pin(kind, -400, i * 40, net)

# bias from iota
s.mos('MP0', 'pfet_01v8', 0, 0, 'iota', 'iota', 'vdda', 'vdda', P['wd'], P['ld'], 'iota diode, long for matching to the sources')
s.mos('MP3', 'pfet_01v8', 200, 0, 'vbn', 'iota', 'vdda', 'vdda', P['wleg'], P['ld'], '2 ua into the tail reference')
s.mos('MN3', 'nfet_01v8', 200, 200, 'vbn', 'vbn', 'vss', 'vss', P['wnd'], P['lnd'], 'tail reference diode')
s.mos('MP4', 'pfet_01v8', 400, 0, 'vcn', 'iota', 'vdda', 'vdda', P['wd'], P['ld'], '1 ua into the vcn diode')
s.mos('MN4', 'nfet_01v8', 400, 200, 'vcn', 'vcn', 'vss', 'vss', P['wcnd'], P['lcnd'], 'narrow and long, vgs above the cascode by one vdsat')
s.mos('MP5', 'pfet_01v8_lvt', 600, 0, 'vcp', 'vcp', 'vdda', 'vdda', P['wcpd'], P['lcpd'], 'narrow and long, vsg above the cascode by one vdsat')
s.mos('MN5', 'nfet_01v8', 600, 200, 'vcp', 'vbn', 'vss', 'vss', P['wnd'] / 2, P['lnd'], '1 ua sink for the vcp diode')

# input pair and tail
s.mos('MN0', 'nfet_01v8', 800, 400, 'tail', 'vbn', 'vss', 'vss', P['wtail'], P['lnd'], '10 ua tail, five reference units')
s.mos('MN1', 'nfet_01v8_lvt', 800, 200, 'f1', 'inp', 'tail', 'vss', P['win'], P['lin'], 'lvt and wide for tail headroom at ss_cold')
s.mos('MN2', 'nfet_01v8_lvt', 1000, 200, 'f2', 'inn', 'tail', 'vss', P['win'], P['lin'], 'lvt and wide for tail headroom at ss_cold')

# folded branches
s.mos('MP1', 'pfet_01v8', 800, 0, 'f1', 'iota', 'vdda', 'vdda', P['wtop'], P['ltop'], '8 ua, eight iota units')
s.mos('MP2', 'pfet_01v8', 1000, 0, 'f2', 'iota', 'vdda', 'vdda', P['wtop'], P['ltop'], '8 ua, eight iota units')
s.mos('MP6', 'pfet_01v8_lvt', 1200, 0, 'm1', 'vcp', 'f1', 'vdda', P['wcp'], P['lcp'], 'lvt cascode, gate from 0.66 v (ss_cold) to 1.05 v (ff_hot)')
s.mos('MP7', 'pfet_01v8_lvt', 1400, 0, 'out', 'vcp', 'f2', 'vdda', P['wcp'], P['lcp'], 'lvt cascode, gate from 0.66 v (ss_cold) to 1.05 v (ff_hot)')
s.mos('MN6', 'nfet_01v8', 1200, 200, 'm1', 'vcn', 's1', 'vss', P['wcn'], P['lcn'], 'mirror cascode')
s.mos('MN7', 'nfet_01v8', 1400, 200, 'out', 'vcn', 's2', 'vss', P['wcn'], P['lcn'], 'mirror cascode')
s.mos('MN8', 'nfet_01v8', 1200, 400, 's1', 'm1', 'vss', 'vss', P['wbot'], P['lbot'], 'wide-swing mirror, long for output resistance')
s.mos('MN9', 'nfet_01v8', 1400, 400, 's2', 'm1', 'vss', 'vss', P['wbot'], P['lbot'], 'wide-swing mirror, long for output resistance')

# output load
s.mim('CL', 1400, 600, 'out', 'vss', 20, 15, 'sets the unity-gain frequency in the non-overlap gap, where the bottom plates float')

# bias bypass
s.mim('CBP', 1600, 400, 'vcp', 'vdda', P['cbw'], P['cbw'], 'holds vcp against the cascode gate swing')
s.mim('CBN', 1800, 400, 'vcn', 'vss', P['cbw'], P['cbw'], 'holds vcn against the cascode gate swing')

# power-down
s.mos('MP8', 'pfet_01v8', 0, 400, 'iota', 'en', 'vdda', 'vdda', P['wsw'], 0.15, 'source gates to vdda when off')
s.mos('MP9', 'pfet_01v8', 200, 400, 'vcp', 'en', 'vdda', 'vdda', P['wsw'], 0.15, 'cascode gates to vdda when off')
s.mos('MN10', 'nfet_01v8', 400, 400, 'vbn', 'enb', 'vss', 'vss', P['wsw'], 0.15, 'tail gates to vss when off')
s.mos('MN11', 'nfet_01v8', 600, 400, 'vcn', 'enb', 'vss', 'vss', P['wsw'], 0.15, 'cascode gates to vss when off')

# wire loads
for i, (net, c) in enumerate([('iota', '5f'), ('vbn', '5f'), ('vcn', '3f'), ('vcp', '3f'), ('tail', '3f'),
                              ('f1', '4f'), ('f2', '4f'), ('m1', '4f'), ('s1', '2f'), ('s2', '2f'), ('out', '8f')]):
    s.wire(1700 + 100 * i, 0, net, c)

s.write('atitherm_ota')
