"""Matching-network search

Sizes match_in and match_out on the core's S-parameters (bench core_s, run
by make networks) at several corners at once, and prints the figures of
the networks now in spice/ beside those of the search's result. The
networks are cascaded as ABCD matrices with the core's two-port:

  match_in:  shunt C1, series L1, shunt C1B, series CDC, then at the
             manifold the stabiliser trap (RST, LST, CST) and the damper
             (RSB behind CSB)
  match_out: at the collectors the feed (LCH to CV, RVD-CVD and LFEED
             to an AC-grounded supply), series L2, shunt C2, series L3,
             shunt C3, series L4, series CDC

Coils follow spice/coil.spice (Q 15 at 73 GHz with its R-L ladder);
cap_cmim is 55 mohm in series with C = ca A + cp P, and rsil and
rppd are rsh l/w + rend/w, with ca, cp and each resistor's rsh and rend
taken at each corner from the bench's test devices. The resistors'
capacitance to the substrate is left out: the damper is a short rppd,
whose few um^2 carry well under a femtofarad (a 1/72 um rsil carried
about 10 fF and read 197 - j303 ohm at 73 GHz in place of 675 ohm).

The search minimises the sum of the limits' shortfalls below, less a
hundredth of the least gain at 73 GHz, by Nelder-Mead in the logarithm of
each size within a factor of 2 of the present one, then from HOPS
random steps about the best point. Every corner and crossing is judged
alike: the capacitor corner moves every cap_cmim by 10 % whatever the HBT
corner. The spice files are written by hand from its result.

  python3 scripts/match_search.py evaluate RUNDIR ...
  python3 scripts/match_search.py search SEED HOPS RUNDIR ...

RUNDIR: a bench core_s run folder (spec/core_s/CORNER). A run whose
parameter set is empty is the corner itself, one named code=N the corner
at code N; the others are the R4 sweep, judged on mu alone.
"""
import json
import os
import re
import sys

import numpy as np

Z0 = 50.0
F73 = 73e9
# limits: gain at 73 GHz and flatness at every corner and crossing, least
# mu from 1 to 200 GHz, least local minimum of mu (nominal and swept).
# GAIN is not reached at the crossing ss_bcs_hot: the search then raises
# the least gain as far as the other limits let it. Bench sp reads the
# flatness 0.1-0.15 dB above this model at the slow corners, and the gain
# at 73 GHz up to 0.1 dB above it.
GAIN, FLAT, MU, MUL, MUL_SWEEP = 6.1, 1.76, 1.02, 1.05, 1.03
# the gain at 73 GHz kept at every locked corner (the architecture's
# budget at slow_hot)
GAIN_CORNERS = 8.05
# the stabilised core of bench mag (match_in, the core, the collector's
# feed) at 73 GHz: Rollett's K and its MAG (rows r5_k73, r5_mag)
K73, MAG73 = 1.05, 12.5
# the load line: the admittance into match_out at the collector manifold
# at 73 GHz, 121 - j239 mS, on which the model's OP1dB met 5 dBm at
# slow_hot; its conductance within these shares at slow_hot and at the
# crossing of slow HBTs with fast capacitors, its susceptance within
# 0.1 times that conductance at slow_hot
LOAD_Y = 0.1214 - 0.2392j
LOAD = {'slow_hot': 0.03, 'ss_bcs_hot': 0.15}
LOAD_B = 0.1
CROSSINGS = ('ff_wcs_cold', 'ss_bcs_hot')
RSB_MAX = 4.0


# ---- the bench's data ----

def read_run(rundir):
    """{set: (f, S)} and the passives' constants of one run folder."""
    corner = os.path.basename(os.path.normpath(rundir))
    out = {}
    i = 1
    while os.path.exists(os.path.join(rundir, f'core{i}.txt')):
        d = np.loadtxt(os.path.join(rundir, f'core{i}.txt'), skiprows=1)
        if d.ndim != 2 or d.shape[1] != 9 or not np.all(np.isfinite(d)):
            raise SystemExit(f'match_search: {rundir}/core{i}.txt is not 9 finite columns')
        S = np.zeros((len(d), 2, 2), complex)
        S[:, 0, 0] = d[:, 1] + 1j*d[:, 2]
        S[:, 1, 0] = d[:, 3] + 1j*d[:, 4]
        S[:, 0, 1] = d[:, 5] + 1j*d[:, 6]
        S[:, 1, 1] = d[:, 7] + 1j*d[:, 8]
        name = open(os.path.join(rundir, f'core{i}.set')).read().strip()
        out[name] = (d[:, 0], S)
        i += 1
    if not out:
        raise SystemExit(f'match_search: no core S-parameters in {rundir}')
    return corner, out, passives(os.path.join(rundir, 'passives.txt'))


def passives(path):
    v = {}
    for line in open(path):
        m = re.match(r'v\((t[crp][12])\) = (\S+?)(?:,(\S+))?$', line.strip())
        if not m:
            raise SystemExit(f'match_search: {path}: unread line "{line.strip()}"')
        v[m.group(1)] = complex(float(m.group(2)), float(m.group(3) or 0))
    if set(v) != {'tc1', 'tc2', 'tr1', 'tr2', 'tp1', 'tp2'}:
        raise SystemExit(f'match_search: {path}: want tc1 tc2 tr1 tr2 tp1 tp2, have {sorted(v)}')
    # capacitance from the reactance at 1 GHz of 10 and 40 um squares
    w = 2*np.pi*1e9
    c1, c2 = -1/(w*v['tc1'].imag), -1/(w*v['tc2'].imag)
    ca, cp = np.linalg.solve([[100, 40], [1600, 160]], [c1, c2])
    # rsil 1/10 um and 10/1 um at 1 mA
    r1, r2 = v['tr1'].real*1e3, v['tr2'].real*1e3
    rsh = (r1 - 10*r2)/9
    # rppd 1/10 um and 10/1 um at 0.1 mA
    q1, q2 = v['tp1'].real*1e4, v['tp2'].real*1e4
    psh = (q1 - 10*q2)/9
    return dict(ca=ca, cp=cp, rsh=rsh, rend=10*r2 - rsh, psh=psh, pend=10*q2 - psh)


# ---- elements ----

def zcap(f, w_um, p):
    return 0.055 + 1/(2j*np.pi*f*(p['ca']*w_um*w_um + p['cp']*4*w_um))


def zrsil(w_um, l_um, p):
    return p['rsh']*l_um/w_um + p['rend']/w_um


def zrppd(w_um, l_um, p):
    return p['psh']*l_um/w_um + p['pend']/w_um


def zcoil(f, L):
    # spice/coil.spice: lmain, r0, three R-L sections and RDC-CDC
    r73 = 2*np.pi*F73*L/15
    jw = 2j*np.pi*f
    z = jw*L + 0.1*r73
    for k, fc in ((0.15, 3e9), (0.25, 12e9), (0.66, 40e9)):
        z = z + 1/(1/(k*r73) + 1/(jw*k*r73/(2*np.pi*fc)))
    return z + 1/(1/(0.9*r73) + jw/(2*np.pi*0.03e9*0.9*r73))


def series(z):
    a = np.zeros((len(z), 2, 2), complex)
    a[:, 0, 0] = a[:, 1, 1] = 1
    a[:, 0, 1] = z
    return a


def shunt(z):
    a = np.zeros((len(z), 2, 2), complex)
    a[:, 0, 0] = a[:, 1, 1] = 1
    a[:, 1, 0] = 1/z
    return a


def s2abcd(S):
    s11, s12, s21, s22 = S[:, 0, 0], S[:, 0, 1], S[:, 1, 0], S[:, 1, 1]
    a = np.zeros_like(S)
    a[:, 0, 0] = ((1 + s11)*(1 - s22) + s12*s21)/(2*s21)
    a[:, 0, 1] = Z0*((1 + s11)*(1 + s22) - s12*s21)/(2*s21)
    a[:, 1, 0] = ((1 - s11)*(1 - s22) - s12*s21)/(2*s21)/Z0
    a[:, 1, 1] = ((1 - s11)*(1 + s22) + s12*s21)/(2*s21)
    return a


def abcd2s(a):
    A, B, C, D = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    den = A + B/Z0 + C*Z0 + D
    S = np.zeros_like(a)
    S[:, 0, 0] = (A + B/Z0 - C*Z0 - D)/den
    S[:, 0, 1] = 2*(A*D - B*C)/den
    S[:, 1, 0] = 2/den
    S[:, 1, 1] = (-A + B/Z0 - C*Z0 + D)/den
    return S


# ---- the networks ----

# sizes: capacitors by the side of their square (um), coils in pH, the
# damper RSB (rppd) by its length (um) at 2 um wide
SIZES = {'match_in': {'xc1': 'w', 'xl1': 'l', 'xc1b': 'w', 'xcdc': 'w', 'xrst': None,
                      'xlst': 'l', 'xcst': 'w', 'xrsb': 'l', 'xcsb': 'w'},
         'match_out': {'xlch': 'l', 'xcv': 'w', 'xrvd': None, 'xcvd': 'w', 'xlfeed': 'l',
                       'xl2': 'l', 'xc2': 'w', 'xl3': 'l', 'xc3': 'w', 'xl4': 'l', 'xcdc': 'w'}}
SEARCHED = ['match_in.xc1', 'match_in.xl1', 'match_in.xc1b', 'match_in.xcdc', 'match_in.xrsb',
            'match_in.xcsb', 'match_out.xlch', 'match_out.xl2', 'match_out.xc2', 'match_out.xl3',
            'match_out.xc3', 'match_out.xl4', 'match_out.xcdc']


def read_sizes(root='.'):
    """The present sizes of spice/match_in.spice and spice/match_out.spice."""
    x = {}
    for net, names in SIZES.items():
        text = open(os.path.join(root, 'spice', net + '.spice')).read()
        for name, key in names.items():
            m = re.search(rf'^{name}\s.*$', text, re.M)
            if not m:
                raise SystemExit(f'match_search: no {name} in spice/{net}.spice')
            line = m.group(0)
            if key is None:
                w = float(re.search(r'\bw=(\S+)', line).group(1))*1e6
                l = float(re.search(r'\bl=(\S+)', line).group(1))*1e6
                x[f'{net}.{name}'] = (w, l)
                continue
            val = re.search(rf'\b{key}=(\S+)', line).group(1)
            x[f'{net}.{name}'] = float(val[:-1]) if val.endswith('p') else float(val)*1e6
            if f'{net}.{name}' == 'match_in.xrsb':
                w = float(re.search(r'\bw=(\S+)', line).group(1))*1e6
                if abs(w - 2) > 1e-9 or ' rppd ' not in line:
                    raise SystemExit('match_search: the damper RSB is searched as rppd 2 um wide')
    return x


def net_in(f, x, p):
    g = lambda k: x['match_in.' + k]
    a = shunt(zcap(f, g('xc1'), p)) @ series(zcoil(f, g('xl1')*1e-12))
    a = a @ shunt(zcap(f, g('xc1b'), p)) @ series(zcap(f, g('xcdc'), p))
    wst, lst = g('xrst')
    a = a @ shunt(zrsil(wst, lst, p) + zcoil(f, g('xlst')*1e-12) + zcap(f, g('xcst'), p))
    return a @ shunt(zrppd(2, g('xrsb'), p) + zcap(f, g('xcsb'), p))


def feed(f, x, p):
    g = lambda k: x['match_out.' + k]
    wvd, lvd = g('xrvd')
    ynv = 1/zcap(f, g('xcv'), p) + 1/(zrsil(wvd, lvd, p) + zcap(f, g('xcvd'), p)) \
        + 1/zcoil(f, g('xlfeed')*1e-12)
    return shunt(zcoil(f, g('xlch')*1e-12) + 1/ynv)


def net_out(f, x, p):
    g = lambda k: x['match_out.' + k]
    a = feed(f, x, p)
    a = a @ series(zcoil(f, g('xl2')*1e-12)) @ shunt(zcap(f, g('xc2'), p))
    a = a @ series(zcoil(f, g('xl3')*1e-12)) @ shunt(zcap(f, g('xc3'), p))
    return a @ series(zcoil(f, g('xl4')*1e-12)) @ series(zcap(f, g('xcdc'), p))


def load_admittance(f, x, p):
    """1/Z of match_out into 50 ohm, seen from the collectors, at 73 GHz."""
    a = net_out(f, x, p)
    i = np.argmin(abs(f - F73))
    A, B, C, D = a[i, 0, 0], a[i, 0, 1], a[i, 1, 0], a[i, 1, 1]
    return (C*Z0 + D)/(A*Z0 + B)


def figures(f, S):
    s11, s12, s21, s22 = S[:, 0, 0], S[:, 0, 1], S[:, 1, 0], S[:, 1, 1]
    delta = s11*s22 - s12*s21
    mu = (1 - abs(s11)**2)/(abs(s22 - delta*np.conj(s11)) + abs(s12*s21))
    g = 20*np.log10(abs(s21))
    band = (f >= 71e9 - 1) & (f <= 76e9 + 1)
    m = mu[f >= 2e9]
    local = [m[i] for i in range(1, len(m) - 1) if m[i] < m[i - 1] and m[i] <= m[i + 1]]
    return dict(gain73=g[np.argmin(abs(f - F73))], flat=g[band].max() - g[band].min(),
                mu=mu.min(), mu_local=min(local) if local else mu.min())


def stabilised(f, x, p, S):
    """K and MAG (dB) at 73 GHz of match_in, the core and the collector's feed."""
    i = np.argmin(abs(f - F73))
    s = abcd2s((net_in(f, x, p) @ s2abcd(S) @ feed(f, x, p))[i:i + 1])[0]
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    d = s11*s22 - s12*s21
    k = (1 - abs(s11)**2 - abs(s22)**2 + abs(d)**2)/(2*abs(s12*s21))
    mag = 10*np.log10(abs(s21/s12)*(k - np.sqrt(k*k - 1))) if k > 1 else 0.0
    return k, mag


def evaluate(data, x):
    out = {}
    for (corner, pset), (f, S, p) in data.items():
        amp = abcd2s(net_in(f, x, p) @ s2abcd(S) @ net_out(f, x, p))
        out[(corner, pset)] = figures(f, amp)
        out[(corner, pset)]['k73'], out[(corner, pset)]['mag73'] = stabilised(f, x, p, S)
    return out


# ---- the search ----

def judged(pset):
    """A corner at its own or another calibrated code, not an R4 set."""
    return pset == '' or pset.startswith('code=')


def cost(data, x):
    """The limits' shortfalls, less a hundredth of the least gain."""
    r = evaluate(data, x)
    pen = 0.0
    for (corner, pset), m in r.items():
        pen += 200*max(0, MU - m['mu'])
        pen += 100*max(0, (MUL if judged(pset) else MUL_SWEEP) - m['mu_local'])
        if judged(pset):
            pen += max(0, GAIN - m['gain73']) + max(0, m['flat'] - FLAT)
            pen += 5*max(0, K73 - m['k73']) + max(0, MAG73 - m['mag73'])
            if corner not in CROSSINGS:
                pen += 2*max(0, GAIN_CORNERS - m['gain73'])
    for corner, tol in LOAD.items():
        f, _, p = data[(corner, '')]
        y = load_admittance(f, x, p)
        pen += 20*max(0, abs(y.real/LOAD_Y.real - 1) - tol)
        if corner == 'slow_hot':
            pen += 20*max(0, abs(y.imag - LOAD_Y.imag)/LOAD_Y.real - LOAD_B)
    gains = [m['gain73'] for (c, s), m in r.items() if judged(s)]
    return pen - 0.01*min(gains)


def nelder_mead(fun, v0, step, iters):
    n = len(v0)
    pts = [v0] + [v0 + step*np.eye(n)[i] for i in range(n)]
    vals = [fun(q) for q in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        c = np.mean(pts[:-1], axis=0)
        xr = c + (c - pts[-1])
        fr = fun(xr)
        if fr < vals[0]:
            xe = c + 2*(c - pts[-1])
            fe = fun(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = c + 0.5*(pts[-1] - c)
            fc = fun(xc)
            if fc < vals[-1]:
                pts[-1], vals[-1] = xc, fc
            else:
                pts = [pts[0]] + [pts[0] + 0.5*(q - pts[0]) for q in pts[1:]]
                vals = [vals[0]] + [fun(q) for q in pts[1:]]
    i = int(np.argmin(vals))
    return pts[i], vals[i]


def report(data, x, title):
    print(f'== {title}')
    for (corner, pset), m in evaluate(data, x).items():
        print(f'{corner:12s} {pset or "(drawn)":22s} gain73 {m["gain73"]:6.2f} dB  flat {m["flat"]:5.2f} dB'
              f'  mu {m["mu"]:.4f}  mu_local {m["mu_local"]:.4f}  K73 {m["k73"]:5.2f}  MAG73 {m["mag73"]:5.2f} dB')
    for corner in LOAD:
        f, _, p = data[(corner, '')]
        y = load_admittance(f, x, p)
        print(f'load at the collector manifold, {corner}: {y.real*1e3:.1f} {y.imag*1e3:+.1f}j mS')


def main(argv):
    if len(argv) < 2 or argv[0] not in ('evaluate', 'search'):
        raise SystemExit(__doc__)
    mode = argv[0]
    seed, hops = 1, 0
    if mode == 'search':
        seed, hops, argv = int(argv[1]), int(argv[2]), argv[2:]
    data = {}
    for rundir in argv[1:]:
        corner, sets, p = read_run(rundir)
        for pset, (f, S) in sets.items():
            data[(corner, pset)] = (f, S, p)
    for corner in LOAD:
        if (corner, '') not in data:
            raise SystemExit(f'match_search: the load is held at {corner}, which is not among the runs')
    x0 = read_sizes()
    report(data, x0, 'the networks in spice/')
    if mode == 'evaluate':
        return
    keys = [k for k in SEARCHED if not isinstance(x0[k], tuple)]

    def unpack(v):
        x = dict(x0)
        for k, a in zip(keys, v):
            x[k] = x0[k]*np.exp(a)
        return x

    def fun(v):
        x = unpack(v)
        if np.any(abs(v) > np.log(2)) or x['match_in.xrsb'] > RSB_MAX:
            return 1e3
        return cost(data, x)

    # Polish from the present sizes, then hop about the best point
    rng = np.random.default_rng(seed)
    v, c = nelder_mead(fun, np.zeros(len(keys)), 0.1, 600)
    v, c = nelder_mead(fun, v, 0.03, 300)
    best = (v, c)
    print(f'start: cost {c:.4f}', flush=True)
    for hop in range(hops):
        w = np.clip(best[0] + rng.normal(0, 0.15, len(keys)), -np.log(2), np.log(2))
        w, cw = nelder_mead(fun, w, 0.1, 500)
        w, cw = nelder_mead(fun, w, 0.03, 300)
        if cw < best[1]:
            best = (w, cw)
        print(f'hop {hop}: cost {cw:.4f}, best {best[1]:.4f}', flush=True)
    x = unpack(best[0])
    report(data, x, 'the search')
    print(json.dumps({k: round(x[k], 2) for k in keys}))


if __name__ == '__main__':
    main(sys.argv[1:])
