# Writes xschem schematics and symbols with lab_pin connections; used by
# scripts/gen_bias_dac.py and scripts/gen_lvl_shift.py.
PINS = {
 'pmos': {'S': (20,-30), 'G': (-20,0), 'D': (20,30), 'B': (20,0)},
 'nmos': {'D': (20,-30), 'G': (-20,0), 'S': (20,30), 'B': (20,0)},
 'cap':  {'c0': (0,-30), 'c1': (0,30)},
 'res':  {'P': (0,-30), 'M': (0,30)},
}
SYM = {
 'hvp': ('sg13g2_pr/sg13_hv_pmos.sym','pmos','sg13_hv_pmos'),
 'hvn': ('sg13g2_pr/sg13_hv_nmos.sym','nmos','sg13_hv_nmos'),
 'lvp': ('sg13g2_pr/sg13_lv_pmos.sym','pmos','sg13_lv_pmos'),
 'lvn': ('sg13g2_pr/sg13_lv_nmos.sym','nmos','sg13_lv_nmos'),
}
class Sch:
    def __init__(self):
        self.L = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = 0
    def pin(self, x, y, net, right):
        self.n += 1
        self.L.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, self.n, net))
    def text(self, x, y, s, size=0.2):
        self.L.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))
    def mos(self, kind, name, x, y, w, l, ng, m, d, g, s, b, note):
        sym, pk, model = SYM[kind]
        self.L.append('C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X}' % (sym, x, y, name, l, w, ng, m, model))
        for p, net in (('D', d), ('G', g), ('S', s), ('B', b)):
            dx, dy = PINS[pk][p]
            self.pin(x+dx, y+dy, net, dx > 0)
        self.text(x+90, y-30, note)
    def cpara(self, name, x, y, a, b, c, note):
        self.L.append('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}' % (x, y, name, c))
        self.pin(x, y-30, a, True); self.pin(x, y+30, b, True)
        self.text(x+60, y-10, note)
    def rppd(self, name, x, y, p, mnet, body, w, l, note):
        self.L.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1}' % (x, y, name, w, l, body))
        self.pin(x, y-30, p, True); self.pin(x, y+30, mnet, True)
        self.text(x+60, y-10, note)
    def inst(self, sym, name, x, y, pins, note):
        # pins: list of (dx, dy, net)
        self.L.append('C {%s} %d %d 0 0 {name=%s}' % (sym, x, y, name))
        for dx, dy, net in pins:
            self.pin(x+dx, y+dy, net, dx > 0)
        self.text(x-80, y-110, note)
    def iopins(self, x, y, nets):
        for i, net in enumerate(nets):
            self.n += 1
            self.L.append('C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}' % (x, y+20*i, self.n, net))
    def write(self, path):
        open(path, 'w').write('\n'.join(self.L) + '\n')

def symbol(path, name, left, right, descr):
    # left/right: lists of (pin, dir); pins in port order are given by the order of B lines
    L = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
    h = 20*max(len(left), len(right)) + 20
    top = -h//2
    L.append('L 4 -60 %d 60 %d {}' % (top, top)); L.append('L 4 -60 %d 60 %d {}' % (-top, -top))
    L.append('L 4 -60 %d -60 %d {}' % (top, -top)); L.append('L 4 60 %d 60 %d {}' % (top, -top))
    order = []
    for i, (p, d) in enumerate(left):
        y = top + 20 + 20*i
        order.append(('B 5 -82.5 %g -77.5 %g {name=%s dir=inout}' % (y-2.5, y+2.5, p), p))
        L.append('L 4 -80 %d -60 %d {}' % (y, y)); L.append('T {%s} -55 %d 0 0 0.2 0.2 {}' % (p, y-6))
    for i, (p, d) in enumerate(right):
        y = top + 20 + 20*i
        order.append(('B 5 77.5 %g 82.5 %g {name=%s dir=inout}' % (y-2.5, y+2.5, p), p))
        L.append('L 4 60 %d 80 %d {}' % (y, y)); L.append('T {%s} 55 %d 0 1 0.2 0.2 {}' % (p, y-6))
    return L, order, top

def write_symbol(path, name, left, right, ports):
    L, order, top = symbol(path, name, left, right, '')
    byname = dict((p, b) for b, p in order)
    for p in ports:
        L.append(byname[p])
    L.append('T {@symname} -50 %d 0 0 0.25 0.25 {}' % (top-25))
    L.append('T {@name} -50 %d 0 0 0.2 0.2 {}' % (-top+5))
    open(path, 'w').write('\n'.join(L) + '\n')

def sym_pin_xy(left, right):
    h = 20*max(len(left), len(right)) + 20
    top = -h//2
    xy = {}
    for i, (p, d) in enumerate(left): xy[p] = (-80, top+20+20*i)
    for i, (p, d) in enumerate(right): xy[p] = (80, top+20+20*i)
    return xy
