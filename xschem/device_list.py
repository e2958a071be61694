import sys, re
AD = ['ad="\'int((nf+1)/2) * W/nf * 0.29\'"', 'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"',
      'as="\'int((nf+2)/2) * W/nf * 0.29\'"', 'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"',
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"', 'sa=0 sb=0 sd=0']
def parse(path):
    items, pins, texts = [], [], []
    for raw in open(path):
        line = raw.rstrip("\n")
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("PIN "):
            pins.append(line.split()[1:]); continue
        if line.startswith("TEXT "):
            texts.append(line[5:]); continue
        body, _, note = line.partition("|")
        items.append((body.split(), note.strip()))
    return items, pins, texts
def spice(path):
    items, pins, _ = parse(path)
    out = [".subckt pdvc_pump " + " ".join(p[1] for p in pins)]
    for fields, _ in items:
        name, model = fields[0], fields[1]
        if "fet" in model:
            d, g, s, b, w, l, m = fields[2:9]
            out.append(f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={l} W={w} nf=1 "
                       f"ad={{int((1+1)/2)*{w}*0.29}} as={{int((1+2)/2)*{w}*0.29}} pd={{2*int((1+1)/2)*({w}+0.29)}} "
                       f"ps={{2*int((1+2)/2)*({w}+0.29)}} nrd={{0.29/{w}}} nrs={{0.29/{w}}} sa=0 sb=0 sd=0 mult={m} m={m}")
        elif model.startswith("res"):
            a, b, w, l = fields[2:6]
            out.append(f"X{name} {a} {b} vss sky130_fd_pr__{model} W={w} L={l} mult=1 m=1")
        else:
            a, b, w, l = fields[2:6]
            m = fields[6] if len(fields) > 6 else "1"
            out.append(f"X{name} {a} {b} sky130_fd_pr__{model} W={w} L={l} MF={m} m={m}")
    out.append(".ends")
    return "\n".join(out) + "\n"
def sch(path):
    items, pins, texts = parse(path)
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = [0]
    def lab(x, y, flip, net):
        label[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} sig_type=std_logic lab={net}}}")
    columns = 5
    for index, (fields, note) in enumerate(items):
        x = (index % columns) * 380
        y = (index // columns) * 300
        name, model = fields[0], fields[1]
        if "fet" in model:
            d, g, s, b, w, l, m = fields[2:9]
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}")
            out += [f"L={l}", f"W={w}", "nf=1", f"mult={m}", *AD, f"model={model}", "spiceprefix=X", "}"]
            top, bottom = (d, s) if model.startswith("nfet") else (s, d)
            lab(x + 20, y - 30, 0, top); lab(x - 20, y, 1, g); lab(x + 20, y + 30, 0, bottom); lab(x + 20, y, 0, b)
        elif model.startswith("res"):
            a, b, w, l = fields[2:6]
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nmodel={model}\nspiceprefix=X\nmult=1}}")
            lab(x, y - 30, 0, b); lab(x, y + 30, 0, a); lab(x - 20, y, 1, "vss")
        else:
            a, b, w, l = fields[2:6]
            m = fields[6] if len(fields) > 6 else "1"
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} model={model} W={w} L={l} MF={m} spiceprefix=X}}")
            lab(x, y - 30, 0, a); lab(x, y + 30, 0, b)
        if note:
            out.append(f"T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    rows = (len(items) + columns - 1) // columns
    for index, text in enumerate(texts):
        out.append(f"T {{{text}}} 0 {rows * 300 + 30 + index * 120} 0 0 0.25 0.25 {{}}")
    for index, (kind, net) in enumerate(pins):
        out.append(f"C {{{kind}.sym}} -400 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    return "\n".join(out) + "\n"
if __name__ == "__main__":
    what, path, target = sys.argv[1:4]
    open(target, "w").write(spice(path) if what == "spice" else sch(path))
