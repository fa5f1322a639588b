import os
import re
import sys

from haavi.rawfile import read_raw
from haavi.runlog import check_operating_points
from haavi.worst import worst

run_dir = os.environ.get("SIGNOFF_DIR", ".")
check_operating_points(run_dir)


def devices(listing):
    found = {}
    for line in open(listing):
        match = re.match(r"\s*\d+\s*:\s*q\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if match:
            found[match[1]] = match.group(2, 3, 4)
    if not found:
        sys.exit("no npn13G2 in the expanded netlist")
    return found


def show(path, full_names):
    # ngspice's show cuts device names to 21 characters, so each is matched
    # to the one expanded-netlist name that it starts
    table, names = {}, []
    for line in open(path):
        fields = line.split()
        if fields[:1] == ["device"]:
            names = []
            for cut in fields[1:]:
                matches = [name for name in full_names if name.startswith(cut[len("q."):])]
                if len(matches) != 1:
                    sys.exit(f"device {cut!r} of the show table matches {len(matches)} netlist names")
                names.append(matches[0])
        elif fields[:1] in (["ic"], ["ib"]):
            for name, value in zip(names, fields[1:]):
                table.setdefault(name, {})[fields[0]] = float(value)
    if set(table) != set(full_names):
        sys.exit("the show table and the expanded netlist list different devices")
    return table


def vce(raw, terminals):
    plot = read_raw(os.path.join(run_dir, raw))[-1]
    node = lambda name: 0.0 if name == "0" else float(plot[f"v({name})"].real[0])
    return {device: node(c) - node(e) for device, (c, b, e) in terminals.items()}, plot


def named(block, device):
    """A core device by its schematic path; the flat extracted top joins the levels with '_'."""
    name = f"xdut.xt.xc_{block}_{device}.qnpn13g2"
    if name not in terminals:
        sys.exit(f"no device {block}.{device} in the expanded netlist")
    return name


def steering_pair(stage):
    """The two devices on the stage's b4, found by their base because the layout may rename them."""
    pair = [device for device, (_, base, _) in terminals.items() if base == f"xdut.xt.xc_xs{stage}_b4"]
    if len(pair) != 2:
        sys.exit(f"stage {stage} has {len(pair)} npn13G2 on b4, where the steering pair has two")
    return pair


terminals = devices(os.path.join(run_dir, "listing.txt"))
vce_on, plot_on = vce("dcop_on.raw", terminals)
vce_off, plot_off = vce("dcop_off.raw", terminals)
vce_gmin, _ = vce("dcop_off_gmin.raw", terminals)

print(f"vce_max_v = {worst([worst(list(vce_on.values()), 'max'), worst(list(vce_off.values()), 'max')], 'max'):.4f}")
print(f"vce_max_active_v = {max(vce_on.values()):.4f}")
print(f"vce_max_powerdown_v = {max(vce_off.values()):.4f}")
print(f"vce_max_powerdown_gmin_1e-15_v = {max(vce_gmin.values()):.4f}")
print(f"highest vce: {max(vce_on, key=vce_on.get)} active, {max(vce_off, key=vce_off.get)} power-down")

on = show(os.path.join(run_dir, "q_on.txt"), terminals)
for device in sorted(on):
    print(f"ib {device:40s} {1e6 * on[device]['ib']:9.3f} uA  ic {1e3 * on[device]['ic']:8.4f} mA  vce {vce_on[device]:.3f} V")

iref = float(plot_on["i(viref)"].real[0])
for stage in (1, 2):
    for device, target in (("q1", 2.0e-3), ("q2", 2.5e-3)):
        current = on[named(f"xs{stage}", f"x{device}")]["ic"]
        print(f"stage{stage}_{device}_ma = {1e3 * current:.4f}")
        print(f"stage{stage}_{device}_ratio = {current / (target / 20e-6 * iref):.4f}")
print(f"iref_ua = {1e6 * iref:.3f}")

# reference cascodes and the offset of each reference from the stage device it copies
cascodes = [vce_on[named("xb", f"xqk{line}")] for line in (1, 2)]
offsets = [abs(vce_on[named("xb", f"xqr{line}")] - vce_on[named(f"xs{stage}", f"xq{line}")])
           for line in (1, 2) for stage in (1, 2)]
print(f"ref_cascode_vce_min_v = {worst(cascodes, 'min'):.4f}")
print(f"ref_offset_max_v = {worst(offsets, 'max'):.4f}")

# low-gain state, stage 1 steered and its feedback switch on
vce_low, plot_low = vce("dcop_low.raw", terminals)
level = lambda plot, name: float(plot[f"v({name})"].real[0])
vdd = level(plot_low, "vdd")
gf, gs, vcas, pd = (level(plot_low, f"xdut.xt.{net}") for net in ("gf", "gs", "vcas", "pd"))
if not (gf < 0.1 * vdd and abs(gs - vcas) < 0.1 and pd < 0.1 * vdd):
    sys.exit(f"the low-gain operating point is not active and low-gain "
             f"(gf {gf:.3f} V, gs {gs:.3f} V, vcas {vcas:.3f} V, pd {pd:.3f} V)")
print(f"vce_max_low_v = {worst(list(vce_low.values()), 'max'):.4f}")
print(f"highest vce: {max(vce_low, key=vce_low.get)} low-gain")

low = show(os.path.join(run_dir, "q_low.txt"), terminals)
for state, table in (("high", on), ("low", low)):
    steered = sum(table[device]["ic"] for device in steering_pair(1))
    cascode = table[named("xs1", "xq3")]["ic"]
    print(f"stage1_steered_{state} = {steered / (steered + cascode):.4f}")

def junction(plot, device, upper, lower):
    """Voltage of one terminal of a device over another, by their letters c, b and e."""
    node = lambda name: 0.0 if name == "0" else level(plot, name)
    pins = dict(zip("cbe", terminals[device]))
    return node(pins[upper]) - node(pins[lower])


# steering pair reverse-biased wherever it is off, base below emitter
def reverse_vbe(plot, stage):
    return max(junction(plot, device, "e", "b") for device in steering_pair(stage))


for stage in (1, 2):
    print(f"stage{stage}_steer_vbe_reverse_v = {reverse_vbe(plot_on, stage):.4f}")
powerdown = [reverse_vbe(plot_off, stage) for stage in (1, 2)]
print(f"steer_vbe_reverse_powerdown_v = {max(powerdown):.4f}")
off_states = [reverse_vbe(plot_on, 1), reverse_vbe(plot_on, 2), reverse_vbe(plot_low, 2)] + powerdown
print(f"steer_vbe_reverse_v = {worst(off_states, 'max'):.4f}")
print(f"steer_vbe_reverse_least_v = {worst(off_states, 'min'):.4f}")
for state, plot in (("high", plot_on), ("low", plot_low), ("powerdown", plot_off)):
    print(f"goff_{state}_v = {level(plot, 'xdut.xt.goff'):.4f}")
print(f"glim_below_vcas_v = {level(plot_on, 'xdut.xt.vcas') - level(plot_on, 'xdut.xt.glim'):.4f}")

# cascode headroom: q1's collector-base voltage (x - b1) and q3's (ld - b3), both stages, active states
headroom, cascode_vcb = [], []
for state, plot in (("high", plot_on), ("low", plot_low)):
    for stage in (1, 2):
        q1 = junction(plot, named(f"xs{stage}", "xq1"), "c", "b")
        q3 = junction(plot, named(f"xs{stage}", "xq3"), "c", "b")
        print(f"stage{stage}_headroom_{state}_v = {q1:.4f}")
        print(f"stage{stage}_cascode_vcb_{state}_v = {q3:.4f}")
        headroom.append(q1)
        cascode_vcb.append(q3)
steering_vcb = [junction(plot_low, device, "c", "b") for device in steering_pair(1)]
print(f"headroom_min_v = {worst(headroom, 'min'):.4f}")
print(f"cascode_vcb_max_v = {worst(cascode_vcb, 'max'):.4f}")
print(f"steer_vcb_max_v = {worst(steering_vcb, 'max'):.4f}")
print(f"collector_base_max_v = {worst(cascode_vcb + steering_vcb, 'max'):.4f}")
