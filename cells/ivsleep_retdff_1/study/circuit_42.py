#!/usr/bin/env python3
# ------------------------------------------------------------------
# circuit_42.py    RETDFF_1 schematic changes of the 42-site plan
# ------------------------------------------------------------------
"""Writes a copy of the RETDFF_1 schematic with the circuit that floorplan_42.tcl draws.

    python3 cells/ivsleep_retdff_1/study/circuit_42.py OUT.sch
"""
import re
import sys
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "ivsleep_retdff_1.sch"


def main(out):
    text = SOURCE.read_text()
    lines = text.split("\n")
    # find device blocks
    blocks={}
    i=0
    while i<len(lines):
        m=re.match(r'C \{(sky130_fd_pr/[^}]+)\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)$',lines[i])
        if m:
            j=i
            while lines[j]!='}': j+=1
            labs=list(range(j+1,j+5))
            assert all('lab_pin' in lines[k] for k in labs),(m.group(4))
            blocks[m.group(4)]=(i,j,labs,int(m.group(2)),int(m.group(3)),m.group(1))
            i=j+5
        else: i+=1
    def lab(k): return re.search(r'lab=(\S+)\}',lines[k]).group(1)
    def setlab(k,v): lines[k]=re.sub(r'lab=\S+\}',f'lab={v}}}',lines[k])
    def setw(name,w):
        i,j,labs,x,y,sym=blocks[name]
        for k in range(i,j):
            if lines[k].startswith('W='): lines[k]=f'W={w}'; return
        raise SystemExit('no W '+name)
    def setnets(name,a,g,b):
        i,j,labs,x,y,sym=blocks[name]
        setlab(labs[0],a); setlab(labs[1],g); setlab(labs[2],b)
    for n,w in [('MPC1',1.5),('MNC1',1.0),('MPC2',1.5),('MNC2',1.0),('MPD',0.96),('MND',0.64),('MPM',0.96),('MNM',0.64),
                ('MPQ',0.96),('MNQ',0.64),('MPRI',1.26),('MNRI',0.96),('MPRT',1.26),('MNRT',0.96),('MPRQ',1.26),('MNRQ',0.96)]:
        setw(n,w)
    # slave stacks split at the gating devices
    setnets('MPS2','sp1','ckn','spi'); setnets('MPSR','spi','rqb','s1')
    setnets('MPS4','sp2','ckp','spk')
    setnets('MNS2','sn1','ckp','sni'); setnets('MNSR','sni','rq','s1')
    setnets('MNS4','sn2','ckn','snk')
    # RETQ pull-down stack: VGND, ckp, RETN, rq, rqb
    setnets('MNL2','VGND','ckp','lb'); setnets('MNLR','lb','RETN','la'); setnets('MNL1','la','rq','rqb')
    # balloon keeper: b1, b2, then RETN or retnb at the supply
    setnets('MPB2','b1','b2','bp'); setnets('MPB3','bp','RETN','KVDD')
    setnets('MNB2','b1','b2','bn'); setnets('MNB3','bn','retnb','VGND')
    # new devices, cloned below their sources
    labno=[max(int(m) for m in re.findall(r'name=l(\d+) ',text))]
    adds=[]
    def clone(src,new,dx,dy,a,g,b,w):
        i,j,labs,x,y,sym=blocks[src]
        out=[]
        head=lines[i].replace(f'{x} {y} 0 0 {{name={src}',f'{x+dx} {y+dy} 0 0 {{name={new}')
        out.append(head)
        for k in range(i+1,j+1):
            out.append(f'W={w}' if lines[k].startswith('W=') else lines[k])
        for k,v in zip(labs,(a,g,b,None)):
            labno[0]+=1
            l=lines[k]
            m=re.match(r'C \{devices/lab_pin.sym\} (-?\d+) (-?\d+) (.*)$',l)
            lx,ly=int(m.group(1)),int(m.group(2))
            l=f'C {{devices/lab_pin.sym}} {lx+dx} {ly+dy} {m.group(3)}'
            l=re.sub(r'name=l\d+ ',f'name=l{labno[0]} ',l)
            if v is not None: l=re.sub(r'lab=\S+\}',f'lab={v}}}',l)
            out.append(l)
        adds.append('\n'.join(out))
    clone('MPD','MPD2',120,0,'VPWR','D','db',0.96)
    clone('MND','MND2',120,0,'db','D','VGND',0.64)
    clone('MPSR','MPSR2',120,0,'spk','rqb','s1',0.42)
    clone('MNSR','MNSR2',120,0,'snk','rq','s1',0.42)
    text = "\n".join(lines).rstrip("\n") + "\n" + "\n".join(adds) + "\n"
    Path(out).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: circuit_42.py OUT.sch")
    main(sys.argv[1])
