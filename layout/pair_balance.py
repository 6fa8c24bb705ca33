"""List the couplings in which integrator 1's two halves differ.

    python3 layout/pair_balance.py build/pex/integrator1.spice [threshold_fF]
"""

import sys
from collections import defaultdict

# P and N names of each pair. Any other net is its own mirror image, and so
# is each of the DAC's phase lines, because each drives a switch on both
# halves.
PAIRS = [
    ("VINP", "VINN"), ("lpp", "lpn"), ("xdac_topp", "xdac_topn"),
    ("VREFP", "VREFN"), ("S1P", "S1N"), ("xp", "xn"), ("V1P", "V1N"), ("V2P", "V2N"),
    ("xrgp_mid", "xrgn_mid"), ("O1P", "O1N"), ("xota_gp", "xota_gn"),
    ("xota_ccp", "xota_ccn"), ("xota_sinkp", "xota_sinkn"),
    ("xota_csp_top", "xota_csn_top"), ("xota_csp_bot", "xota_csn_bot"),
    ("PBP", "PBN"), ("xpb_xp", "xpb_xn"), ("xpb_yp", "xpb_yn"), ("xpb_jp", "xpb_jn"),
    ("xpb_kp", "xpb_kn"), ("xpb_dp", "xpb_dn"), ("xpb_pap", "xpb_pan"),
] + [(f"xc1p_u{k}", f"xc1n_u{k}") for k in range(4)] \
  + [(f"xpb_xrepp_u{k}", f"xpb_xrepn_u{k}") for k in range(4)]

MIRROR = {}
for p, n in PAIRS:
    MIRROR[p] = n
    MIRROR[n] = p


def mirror(net):
    return MIRROR.get(net, net)


def read_couplings_text(text):
    couplings = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4 and fields[1] != fields[2]:
            couplings[frozenset(fields[1:3])] += float(fields[3]) * 1e15
    return couplings


def read_couplings(path):
    with open(path) as netlist:
        return read_couplings_text(netlist.read())


def differences(couplings, threshold):
    rows = {}
    for pair, value in couplings.items():
        image = frozenset(mirror(net) for net in pair)
        if image == pair:
            continue
        key = frozenset((pair, image))
        other = couplings.get(image, 0.0)
        if key not in rows and abs(value - other) >= threshold:
            rows[key] = (abs(value - other), sorted(pair), value, sorted(image), other)
    return sorted(rows.values(), reverse=True)


def main():
    couplings = read_couplings(sys.argv[1])
    threshold = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
    for diff, pair, value, image, other in differences(couplings, threshold):
        print(f"{diff:6.1f} fF  {' to '.join(pair):36s} {value:6.1f}   "
              f"{' to '.join(image):36s} {other:6.1f}")


if __name__ == "__main__":
    main()
