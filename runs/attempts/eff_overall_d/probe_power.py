# Writes rb_lbank_probe.spice (a zero-volt source on every terminal of every instance of rb_lbank) and
# probe_lines.txt (ngspice lines for each instance's average power over the last 10 periods).
import sys

src, out = sys.argv[1], sys.argv[2]
lines = open(src).read().split('\n')
body, powers, inside = [], [], False
for line in lines:
    if line.startswith('.subckt rb_lbank '):
        inside = True
    elif inside and line.startswith('.ends'):
        inside = False
    if inside and line.startswith('x'):
        tokens = line.split()
        model = next(i for i, t in enumerate(tokens) if t.startswith(('sky130', 'rb_lbank')))
        probes = []
        for j, node in enumerate(tokens[1:model]):
            probe = f"p_{tokens[0]}_{j}"
            body.append(f"v{probe} {node} {probe} 0")
            probes.append(probe)
        body.append(' '.join([tokens[0]] + probes + tokens[model:]))
        powers.append((tokens[0], probes))
        continue
    body.append(line)
open(f"{out}/rb_lbank_probe.spice", 'w').write('\n'.join(body))
with open(f"{out}/probe_lines.txt", 'w') as f:
    f.write('let t1 = tstop_c - 10*tp_c\n')
    for name, probes in powers:
        terms = ' + '.join(f"v(xtop.xlb.{p})*i(v.xtop.xlb.v{p})" for p in probes)
        f.write(f"let pp_{name} = {terms}\n")
        f.write(f"meas tran a_{name} avg pp_{name} from=$&t1 to=$&tstop_c\n")
