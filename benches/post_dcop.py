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
    """A core device by its schematic path; the flat extracted core joins the levels with '_'."""
    for name in (f"xdut.xcore.{block}.{device}.qnpn13g2", f"xdut.xcore.{block}_{device}.qnpn13g2"):
        if name in terminals:
            return name
    sys.exit(f"no device {block}.{device} in the expanded netlist")


terminals = devices(os.path.join(run_dir, "listing.txt"))
vce_on, plot_on = vce("dcop_on.raw", terminals)
vce_off, _ = vce("dcop_off.raw", terminals)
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
