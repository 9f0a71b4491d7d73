# Reads a KLayout .lvsdb (the kit deck's own result) and prints, one fact per line:
#   circuit <layout> <schematic> <status>
#   devices layout|schematic <class> <count>      (top circuit, flattened counts)
#   nets layout|schematic <count>
#   pins layout|schematic <name> ...                (top circuit, in its own order)
#   message <severity> <text>
#   verdict MATCH|MISMATCH
# Used by flow/klayout.tcl; the deck's exit code is never trusted.
import sys
import klayout.db as kdb

def flat_counts(netlist, top):
    """Device count by class name under circuit `top`, multiplied through the hierarchy."""
    counts = {}
    def walk(c, mult):
        for d in c.each_device():
            n = d.device_class().name
            counts[n] = counts.get(n, 0) + mult
        for sc in c.each_subcircuit():
            walk(sc.circuit_ref(), mult)
    walk(top, 1)
    return counts

def main(path, topname):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    ln, sn = lvs.netlist(), lvs.reference
    if ln is None or sn is None or xref is None:
        print("verdict MISMATCH"); print("message E lvsdb lacks a netlist or cross-reference"); return
    ok = True
    seen_top = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        an = a.name if a else "-"
        bn = b.name if b else "-"
        st = str(cp.status()).split('.')[-1]
        print(f"circuit {an} {bn} {st}")
        if st not in ("Match", "MatchWithWarning"):
            ok = False
        if a is not None and a.name.upper() == topname.upper():
            seen_top = True
        for kind, it in (("device", xref.each_device_pair), ("net", xref.each_net_pair),
                         ("pin", xref.each_pin_pair)):
            bad = [p for p in it(cp) if str(p.status()).split('.')[-1] not in ("Match", "MatchWithWarning")]
            if bad:
                ok = False
                print(f"message E {len(bad)} {kind}(s) unmatched in {an}/{bn}")
    lt = ln.circuit_by_name(topname) or ln.circuit_by_name(topname.upper())
    st = sn.circuit_by_name(topname) or sn.circuit_by_name(topname.upper())
    if lt is None or st is None:
        ok = False
        print(f"message E top circuit {topname} missing on the {'layout' if lt is None else 'schematic'} side")
    for side, c in (("layout", lt), ("schematic", st)):
        if c is None:
            continue
        cnt = flat_counts(c.netlist(), c)
        for k in sorted(cnt):
            print(f"devices {side} {k} {cnt[k]}")
        if not cnt:
            print(f"devices {side} none 0")
        print(f"nets {side} {sum(1 for _ in c.each_net())}")
        print(f"pins {side} " + " ".join(p.name() or "?" for p in c.each_pin()))
    # The log entries (e.g. port mismatches) have no Python accessor: read them from the file.
    import re
    for sev, text in re.findall(r"M\((E|W|I)\s+B\('((?:[^'\\]|\\.)*)'\)\)", open(path).read()):
        print(f"message {sev} {text}")
        if sev == "E":
            ok = False
    if not seen_top:
        ok = False
    print("verdict " + ("MATCH" if ok else "MISMATCH"))

if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
