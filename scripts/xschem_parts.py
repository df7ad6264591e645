"""Kit device instances as xschem schematic text, shared by the schematic generators."""

MOS_PROPERTIES = """W={w}
L={l}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""


def mos(kind, name, x, y, w, l, nf=1):
    """A MOS symbol whose junction areas and perimeters follow from W and nf."""
    return f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\n" + MOS_PROPERTIES.format(w=w, l=l, nf=nf, model=kind)


def res_high_po(name, x, y, w, l):
    return f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}"
