#!/usr/bin/env python3
# Writes an xschem leaf from a device list: every device with a lab_pin on
# each pin and its note beside it. Generator of cells/cmp.sch:
#   python3 scripts/gen_sch.py scripts/cmp_devs.py cells/cmp.sch
PIN = {
 'nmos': {'D':(20,-30),'G':(-20,0),'S':(20,30),'B':(20,0)},
 'pmos': {'S':(20,-30),'G':(-20,0),'D':(20,30),'B':(20,0)},
 'res':  {'P':(0,-30),'M':(0,30)},
 'cap':  {'c0':(0,-30),'c1':(0,30)},
}
SYM = {'nmos':'sg13g2_pr/sg13_hv_nmos.sym','pmos':'sg13g2_pr/sg13_hv_pmos.sym',
       'res':'sg13g2_pr/rppd.sym','cmim':'sg13g2_pr/cap_cmim.sym','cpara':'sg13g2_pr/cap_cpara.sym'}
out=[]
out.append('v {xschem version=3.4.8RC file_version=1.3}')
out.append('G {}\nK {}\nV {}\nS {}\nE {}')
def T(txt,x,y,s=0.2):
    out.append('T {%s} %d %d 0 0 %.2f %.2f {}'%(txt,x,y,s,s))
n=[0]
def lab(x,y,net,right):
    n[0]+=1
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}'%(x,y,1 if right else 0,n[0],net))
def dev(kind,x,y,attrs,pins,note):
    sym=SYM[kind]
    pk={'nmos':'nmos','pmos':'pmos','res':'res','cmim':'cap','cpara':'cap'}[kind]
    out.append('C {%s} %d %d 0 0 {%s}'%(sym,x,y,attrs))
    for p,net in pins.items():
        dx,dy=PIN[pk][p]
        lab(x+dx,y+dy,net, dx>0 or (pk in('res','cap')))
    T(note,x+70,y-20,0.18)
import sys
rows=[]
exec(open(sys.argv[1]).read())
# ports in the architecture's order
for i,p in enumerate(['vcc','vddl','iref','crep','ibias','out','vss']):
    out.append('C {iopin.sym} -400 %d 0 0 {name=p%d lab=%s}'%(-600+i*30,i+1,p))
open(sys.argv[2],'w').write('\n'.join(out)+'\n')
