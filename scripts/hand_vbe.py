#!/usr/bin/env python3
"""Hand calculation of npn13G2's VBE at a given collector current.

    python3 scripts/hand_vbe.py [--models DIR] [--corner hbt_typ] [--ic 300e-6]
                                [--vce 0.6] [--temp 27] [--nx 1] [--no-selfheat]
                                [--sim VBE [--band 0.005]]
    python3 scripts/hand_vbe.py --table FILE [--models DIR] [--vce 0.6] [--nx 1]
                                [--band 0.005]

works out VBE of one npn13G2 (the kit's four-terminal subckt, model
npn13G2_NX_vbic, VBIC level 9) at collector current IC and collector-emitter
voltage VCE, emitter at 0 V, and prints every term with its formula. With
--sim it compares the result with a simulated VBE and fails (exit 1) when
they differ by more than --band (default 5 mV, volts on the command line).
With --table it reads lines "CORNER TEMP_C IC_A VBE_SIM_V" from FILE ("-"
for standard input), prints one line per row (corner, temperature, IC in
uA, simulated and hand VBE, difference in mV, inside or outside) and fails
when a row lies outside the band, a line is garbled or the table is empty.

Reads, by name (a parameter the calculation needs and the file lacks is an
error, not a default):
  DIR/cornerHBT.lib       the .param vbic_* multipliers of section --corner
  DIR/sg13g2_hbt_mod.lib  in ".subckt npn13G2 c b e bn": its .param line
                          (selft, dtemp), ".model npn13G2_NX_vbic npn" and the
                          resistor Rt from the thermal node to ground
DIR defaults to $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models (PDK_ROOT
default /opt/pdk). Parameter values are the kit's expressions in Nx, the
vbic_* multipliers and selft, evaluated here.

The equations are VBIC's DC equations as ngspice 45 evaluates them (the
VBIC 1.2 temperature mappings and the forward transport current with the
normalised base charge qb):
  Ifi  = IS(T) * (exp(Vbei / (NF(T) VT)) - 1)
  Itzf = Ifi / qb,  qb = (q1 + sqrt(q1^2 + 4 q2)) / 2      (NKF = 0.5)
  q1   = 1 + qdbe(Vbei) / VER + qdbc(Vbci) / VEF,  q2 = Ifi / IKF
  qdbe = the VBIC depletion charge (AJE <= 0: SPICE form, linear in C above
         FC * PE), normalised to CJE, in volts
  IB   = IBEI(T) (exp(Vbei / (NEI VT)) - 1) + IBEN(T) (exp(Vbei / (NEN VT)) - 1)
         (WBE = 1, all of it intrinsic) + the base-collector diodes
  IC   = Itzf - Itzr - Ibc
  VBE  = Vbei + IE RE(T) + IB (RBX(T) + RBI(T) / qb)
Vbci (for qdbc, Itzr and Ibc only) is VBE - IB (RBX + RBI/qb) - VCE + IC RCX
+ Vrci, Vrci from the Kull epi model (RCI, VO, HRCF, GAMM) at IC. The
parasitic substrate transistor and the base-collector avalanche are left
out: at VCE = 0.6 V the base-collector junction is forward biased by about
0.25 V and the kit's IBEIP, IBENP, ISP and AVC terms carry below 1 nA there.

Self-heating. The kit's subckt has selft = 1: RTH = selft * 3.26e3 * (4/Nx)^0.9
K/W between the thermal node t and ground, in parallel with Rt = 1e9 Ohm.
At DC ngspice heats the device by dT = P * (RTH || Rt) with P the device's
whole dissipation, IC VCE + IB VBE. Its VBIC code maps the parameters in two
steps: from TNOM to the ambient temperature (its temperature routine), then,
in the electrothermal load code, from those ambient values, with the ambient as the
reference temperature, to ambient + dT. The two steps do not compose exactly
into one TNOM -> ambient + dT mapping (NF, PE and the 1/NF exponents are
taken at the ambient in the second step); at an ambient of 27 C = TNOM they
agree; elsewhere a one-step mapping differed from ngspice by up to 0.33 mV
(at 1 mA, -40 C and 125 C, in the headroom_vbe decks' runs). This calculation does the same two steps (fixed-point iteration on
dT); --no-selfheat stops after the first (as the kit's selft = 0 would).

Fails (a message, exit 1) on a missing file or folder, a missing corner
section, subckt, model or parameter, a parameter given twice with two
values, a value that is no number or expression of known names, a
calculation that does not converge in 200 steps, and with --sim, a VBE
outside the band.
"""
import argparse
import ast
import math
import os
import re
import sys
from pathlib import Path

SUBCKT = "npn13G2"
MODEL = "npn13G2_NX_vbic"
K_OVER_Q = 1.380662e-23 / 1.602189e-19  # the constants of ngspice's VBIC code
T0 = 273.15

# Every model parameter the calculation reads; each must be in the model card.
NEEDED = (
    "tnom", "is", "nf", "nr", "ibei", "nei", "iben", "nen", "ibci", "nci",
    "ibcn", "ncn", "ikf", "vef", "ver", "wbe", "pe", "me", "aje", "pc", "mc",
    "ajc", "fc", "re", "rbx", "rbi", "rcx", "rci", "vo", "gamm", "hrcf", "rth",
    "ea", "eaie", "eaic", "eane", "eanc", "xis", "xii", "xin", "tnf", "xre",
    "xrb", "xrc", "xvo",
)
# VBIC parameters the kit's card does not set: ngspice's defaults, used only
# when the card lacks them (the card's value wins when it has one).
DEFAULTS = {"nkf": 0.5, "isrr": 1.0, "xisr": 0.0, "dear": 0.0, "xikf": 0.0,
            "qbm": 0.0, "vbbe": 0.0}


def fail(message):
    sys.stderr.write("hand_vbe: " + message + "\n")
    sys.exit(1)


def read(path):
    try:
        return Path(path).read_text(encoding="latin-1")
    except OSError as error:
        fail(f"cannot read {path}: {error}")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER_SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(meg|[tgkmunpf])(?![\w])", re.I)


def evaluate(text, names, where):
    """The value of a SPICE parameter expression: numbers (with SI suffixes),
    known names, + - * / ** and parentheses. Anything else is an error."""
    expr = text.strip().strip("'").strip("{}").strip()
    expr = NUMBER_SUFFIX.sub(lambda m: "(%s*%r)" % (m.group(0)[:-len(m.group(2))], SUFFIX[m.group(2).lower()]), expr)
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError:
        fail(f"{where}: {text.strip()!r} is no number or expression")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                fail(f"{where}: {text.strip()!r} uses {node.id}, which is not set")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            a, b = walk(node.left), walk(node.right)
            try:
                if isinstance(node.op, ast.Add):
                    return a + b
                if isinstance(node.op, ast.Sub):
                    return a - b
                if isinstance(node.op, ast.Mult):
                    return a * b
                if isinstance(node.op, ast.Div):
                    return a / b
                return a ** b
            except (ZeroDivisionError, OverflowError) as error:
                fail(f"{where}: {text.strip()!r}: {error}")
        fail(f"{where}: {text.strip()!r} is no number or expression")

    value = walk(tree)
    if isinstance(value, complex) or not math.isfinite(value):
        fail(f"{where}: {text.strip()!r} is not a finite number")
    return value


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


ASSIGN = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)")


def assignments(text, where):
    """name = value pairs of one logical line; a name twice with two values fails."""
    found = {}
    rest = ASSIGN.sub("", text).strip()
    if rest:
        fail(f"{where}: cannot read {rest[:60]!r}")
    for name, value in ASSIGN.findall(text):
        key = name.lower()
        if key in found and found[key].strip() != value.strip():
            fail(f"{where}: {name} given twice with two values ({found[key]} and {value})")
        found[key] = value
    return found


def corner_params(path, corner):
    lines = logical_lines(read(path))
    inside, params, seen = False, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1] == corner:
            inside, seen = True, True
            continue
        if head == ".endl" and inside:
            inside = False
            continue
        if inside and head == ".param":
            for key, value in assignments(line[len(words[0]):], f"{path} section {corner}").items():
                if key in params and params[key] != value:
                    fail(f"{path} section {corner}: {key} given twice with two values")
                params[key] = value
    if not seen:
        fail(f"{path}: no section .LIB {corner}")
    if not params:
        fail(f"{path} section {corner}: no .param lines")
    return {k: evaluate(v, {}, f"{path} section {corner}, {k}") for k, v in params.items()}


def subckt_model(path):
    """(subckt .param text, model card text, Rt value text) of .subckt npn13G2."""
    lines = logical_lines(read(path))
    inside, seen = False, False
    params, card, rt = [], None, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == SUBCKT:
            inside, seen = True, True
            continue
        if head == ".ends" and inside:
            break
        if not inside:
            continue
        if head == ".param":
            params.append(line[len(words[0]):])
        elif head == ".model" and len(words) > 2 and words[1] == MODEL:
            if card is not None:
                fail(f"{path}: .model {MODEL} twice in .subckt {SUBCKT}")
            card = line.split(None, 3)[3] if len(words) > 3 else ""
        elif words[0].lower() == "rt":
            m = re.match(r"rt\s+(\S+)\s+(\S+)\s+(?:r\s*=\s*)?(.+)$", line, re.I)
            if not m or m.group(1).lower() != "t" or m.group(2) != "0":
                fail(f"{path}: cannot read the thermal resistor line {line!r}")
            rt = m.group(3)
    if not seen:
        fail(f"{path}: no .subckt {SUBCKT}")
    if card is None:
        fail(f"{path}: no .model {MODEL} in .subckt {SUBCKT}")
    if rt is None:
        fail(f"{path}: no thermal resistor Rt in .subckt {SUBCKT}")
    return " ".join(params), card, rt


def load(models, corner, nx):
    names = corner_params(os.path.join(models, "cornerHBT.lib"), corner)
    mod_path = os.path.join(models, "sg13g2_hbt_mod.lib")
    params_text, card, rt_text = subckt_model(mod_path)
    sub = assignments(params_text, f"{mod_path} .subckt {SUBCKT} .param")
    if "selft" not in sub:
        fail(f"{mod_path}: .subckt {SUBCKT} has no selft")
    names["nx"] = float(nx)
    names["selft"] = evaluate(sub["selft"], names, f"{mod_path} selft")
    if "dtemp" not in sub:
        fail(f"{mod_path}: .subckt {SUBCKT} has no dtemp")
    names["dtemp"] = evaluate(sub["dtemp"], names, f"{mod_path} dtemp")
    raw = assignments(card, f"{mod_path} .model {MODEL}")
    p = {}
    for key in NEEDED:
        if key not in raw:
            fail(f"{mod_path} .model {MODEL}: no parameter {key}")
        p[key] = evaluate(raw[key], names, f"{mod_path} .model {MODEL}, {key}")
    for key, value in DEFAULTS.items():
        p[key] = evaluate(raw[key], names, f"{mod_path} .model {MODEL}, {key}") if key in raw else value
    p["rt"] = evaluate(rt_text, names, f"{mod_path} Rt")
    p["_selft"] = names["selft"]
    p["_dtemp"] = names["dtemp"]
    p["_corner"] = {k: v for k, v in names.items() if k.startswith("vbic_")}
    return p


def at_temperature(p, temp_c):
    """The VBIC 1.2 temperature mappings (ngspice's vbic_4T_it_cf_t) of the
    parameters used here, at device temperature temp_c."""
    tini = T0 + p["tnom"]
    tdev = T0 + temp_c
    vtv = K_OVER_Q * tdev
    rt = tdev / tini
    dt = tdev - tini

    def sat(i0, x, ea, n):
        return i0 * (rt ** x * math.exp(-ea * (1.0 - rt) / vtv)) ** (1.0 / n)

    def potential(phi, ea):
        psiio = 2.0 * (vtv / rt) * math.log(math.exp(0.5 * phi * rt / vtv) - math.exp(-0.5 * phi * rt / vtv))
        psiin = psiio * rt - 3.0 * vtv * math.log(rt) - ea * (rt - 1.0)
        return psiin + 2.0 * vtv * math.log(0.5 * (1.0 + math.sqrt(1.0 + 4.0 * math.exp(-psiin / vtv))))

    t = dict(p)
    t["vt"] = vtv
    t["is"] = sat(p["is"], p["xis"], p["ea"], p["nf"])
    t["isrr"] = sat(p["isrr"], p["xisr"], p["dear"], p["nr"])
    t["ibei"] = sat(p["ibei"], p["xii"], p["eaie"], p["nei"])
    t["iben"] = sat(p["iben"], p["xin"], p["eane"], p["nen"])
    t["ibci"] = sat(p["ibci"], p["xii"], p["eaic"], p["nci"])
    t["ibcn"] = sat(p["ibcn"], p["xin"], p["eanc"], p["ncn"])
    t["nf"] = p["nf"] * (1.0 + dt * p["tnf"])
    t["nr"] = p["nr"] * (1.0 + dt * p["tnf"])
    t["ikf"] = p["ikf"] * rt ** p["xikf"]
    t["re"] = p["re"] * rt ** p["xre"]
    t["rbx"] = p["rbx"] * rt ** p["xrb"]   # XRBX and XRBI default to XRB
    t["rbi"] = p["rbi"] * rt ** p["xrb"]
    t["rcx"] = p["rcx"] * rt ** p["xrc"]   # XRCX and XRCI default to XRC
    t["rci"] = p["rci"] * rt ** p["xrc"]
    t["vo"] = p["vo"] * rt ** p["xvo"]
    t["gamm"] = p["gamm"] * rt ** p["xis"] * math.exp(-p["ea"] * (1.0 - rt) / vtv)
    t["pe"] = potential(p["pe"], p["eaie"])
    t["pc"] = potential(p["pc"], p["eaic"])
    return t


def depletion_charge(v, phi, m, fc, aj, where):
    """VBIC normalised depletion charge, AJ <= 0 branch (the kit's AJE, AJC)."""
    if aj > 0:
        fail(f"{where}: AJ > 0 (smoothed depletion charge) is not covered here")
    dvh = v - phi * fc
    if dvh > 0.0:
        pwq = (1.0 - fc) ** (-1.0 - m)
        qlo = phi * (1.0 - pwq * (1.0 - fc) ** 2) / (1.0 - m)
        qhi = dvh * (1.0 - fc + 0.5 * m * dvh / phi) * pwq
        return qlo + qhi
    return phi * (1.0 - (1.0 - v / phi) ** (1.0 - m)) / (1.0 - m)


def epi_drop(t, ic, vbci):
    """Vrci for current ic through the Kull epi model (bisection)."""
    if t["rci"] <= 0:
        return 0.0
    vt = t["vt"]

    def irci(vrci):
        vbcx = vbci - vrci
        kbci = math.sqrt(1.0 + t["gamm"] * math.exp(vbci / vt))
        kbcx = math.sqrt(1.0 + t["gamm"] * math.exp(vbcx / vt))
        iohm = (vrci + vt * (kbci - kbcx - math.log((kbci + 1.0) / (kbcx + 1.0)))) / t["rci"]
        derf = iohm * t["rci"] / t["vo"] / (1.0 + 0.5 / t["vo"] / t["hrcf"] * math.sqrt(vrci * vrci + 0.01))
        return iohm / math.sqrt(1.0 + derf * derf)

    lo, hi = 0.0, 1.0
    if irci(hi) < ic:
        fail(f"the epi resistance cannot carry {ic:g} A below 1 V")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if irci(mid) < ic:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def solve(p, ic, vce, temp_c, selfheat):
    """The operating point at collector current ic: a dict of every term.
    The device sits at temp_c + the subckt's dtemp + the self-heating rise."""
    temp_c = temp_c + p["_dtemp"]
    rth = p["rth"] * p["rt"] / (p["rth"] + p["rt"]) if p["rth"] > 0 else 0.0
    dtemp = rth * ic * vce if selfheat else 0.0
    vbe, ib, qb, vbci = 0.85, ic / 500.0, 1.0, 0.25
    ambient = at_temperature(p, temp_c)
    ambient["tnom"] = temp_c
    for step in range(200):
        # ngspice's electrothermal VBIC code maps from the ambient-mapped
        # parameters, with the ambient as reference, to ambient + dT.
        t = at_temperature(ambient, temp_c + dtemp) if selfheat else ambient
        vt = t["vt"]
        qdbc = depletion_charge(vbci, t["pc"], t["mc"], t["fc"], t["ajc"], "base-collector")
        itzr_ibc = 0.0
        vbei = t["nf"] * vt * math.log(ic / t["is"] + 1.0)
        for _ in range(200):  # Vbei for Itzf - Itzr - Ibc = ic
            qdbe = depletion_charge(vbei, t["pe"], t["me"], t["fc"], t["aje"], "base-emitter")
            q1z = 1.0 + qdbe / t["ver"] + qdbc / t["vef"]
            q1 = 0.5 * (math.sqrt((q1z - 1e-4) ** 2 + 1e-8) + q1z - 1e-4) + 1e-4
            ifi = t["is"] * (math.exp(vbei / (t["nf"] * vt)) - 1.0)
            iri = t["is"] * t["isrr"] * (math.exp(vbci / (t["nr"] * vt)) - 1.0)
            q2 = ifi / t["ikf"] + (0.0)  # IKR term: Iri/IKR, below 1e-9 here
            if t["qbm"] < 0.5:
                qb = 0.5 * (q1 + (q1 ** (1.0 / t["nkf"]) + 4.0 * q2) ** t["nkf"])
            else:
                qb = 0.5 * q1 * (1.0 + (1.0 + 4.0 * q2) ** t["nkf"])
            ibc = t["ibci"] * (math.exp(vbci / (t["nci"] * vt)) - 1.0) + t["ibcn"] * (math.exp(vbci / (t["ncn"] * vt)) - 1.0)
            itzr_ibc = iri / qb + ibc
            target_ifi = (ic + itzr_ibc) * qb
            new = t["nf"] * vt * math.log(target_ifi / t["is"] + 1.0)
            if abs(new - vbei) < 1e-12:
                vbei = new
                break
            vbei = new
        else:
            fail("Vbei did not converge in 200 steps")
        if t["wbe"] != 1.0:
            fail(f"WBE = {t['wbe']:g}: only WBE = 1 (all base-emitter current intrinsic) is covered")
        ibe_i = t["ibei"] * (math.exp(vbei / (t["nei"] * vt)) - 1.0)
        ibe_n = t["iben"] * (math.exp(vbei / (t["nen"] * vt)) - 1.0)
        ib = ibe_i + ibe_n + ibc
        ie = ic + ib
        v_re = ie * t["re"]
        v_rbx = ib * t["rbx"]
        v_rbi = ib * t["rbi"] / qb
        new_vbe = vbei + v_re + v_rbx + v_rbi
        vrci = epi_drop(t, ic, vbci)
        vbci_new = new_vbe - v_rbx - v_rbi - vce + ic * t["rcx"] + vrci
        power = ic * vce + ib * new_vbe
        new_dtemp = rth * power if selfheat else 0.0
        done = abs(new_vbe - vbe) < 1e-10 and abs(new_dtemp - dtemp) < 1e-9 and abs(vbci_new - vbci) < 1e-9
        vbe, dtemp, vbci = new_vbe, new_dtemp, vbci_new
        if done:
            break
    else:
        fail("the operating point did not converge in 200 steps")
    ideal = t["nf"] * vt * math.log(ic / t["is"] + 1.0)
    ideal_amb = ambient["nf"] * ambient["vt"] * math.log(ic / ambient["is"] + 1.0)
    return {
        "t": t, "dtemp": dtemp, "rth_eff": rth, "power": power, "vbei": vbei,
        "ideal": ideal, "ideal_amb": ideal_amb, "amb": ambient, "qdbe": qdbe, "qdbc": qdbc, "q1": q1, "q2": q2, "qb": qb,
        "qb_term": vbei - ideal, "ib": ib, "ie": ie, "ibe_i": ibe_i, "ibe_n": ibe_n,
        "ibc": ibc, "itzr_ibc": itzr_ibc, "v_re": v_re, "v_rbx": v_rbx, "v_rbi": v_rbi,
        "vbci": vbci, "vrci": vrci, "vbe": vbe, "beta": ic / ib,
    }


def table(a):
    """--table: hand against simulated VBE for each row; exit 1 on any miss."""
    text = sys.stdin.read() if a.table == "-" else read(a.table)
    loaded, outside, rows = {}, 0, 0
    print(f"{'corner':<8} {'temp_C':>6} {'ic_uA':>7} {'vbe_sim_V':>10} {'vbe_hand_V':>10} {'diff_mV':>8}")
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        where = f"{a.table} line {number_}"
        if len(words) != 4:
            fail(f"{where}: needs CORNER TEMP_C IC_A VBE_SIM_V, got {line.strip()!r}")
        corner = words[0]
        temp, ic, sim = (evaluate(w, {}, where) for w in words[1:])
        if not ic > 0:
            fail(f"{where}: IC must be positive")
        if corner not in loaded:
            loaded[corner] = load(a.models, corner, a.nx)
        vbe = solve(loaded[corner], ic, a.vce, temp, True)["vbe"]
        diff = vbe - sim
        inside = abs(diff) <= a.band
        outside += not inside
        rows += 1
        print(f"{corner:<8} {temp:>6g} {ic * 1e6:>7g} {sim:>10.6f} {vbe:>10.6f} {diff * 1e3:>+8.3f}"
              + ("" if inside else f"  outside the band +-{a.band * 1e3:g} mV"))
    if rows == 0:
        fail(f"{a.table}: no rows")
    print(f"{rows} rows, {outside} outside the band +-{a.band * 1e3:g} mV")
    if outside:
        sys.exit(1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--models", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                    "ihp-sg13g2", "libs.tech", "ngspice", "models"))
    ap.add_argument("--corner", default="hbt_typ")
    ap.add_argument("--ic", type=float, default=300e-6, help="collector current, A")
    ap.add_argument("--vce", type=float, default=0.6, help="collector-emitter voltage, V")
    ap.add_argument("--temp", type=float, default=27.0, help="ambient temperature, C")
    ap.add_argument("--nx", type=int, default=1)
    ap.add_argument("--no-selfheat", action="store_true")
    ap.add_argument("--sim", type=float, help="simulated VBE, V, to compare with")
    ap.add_argument("--band", type=float, default=0.005, help="allowed |hand - sim|, V")
    ap.add_argument("--table", help='rows "CORNER TEMP_C IC_A VBE_SIM_V" to compare, - for stdin')
    a = ap.parse_args()
    if not os.path.isdir(a.models):
        fail(f"no model folder {a.models}")
    if a.table is not None:
        table(a)
        return
    if not (a.ic > 0 and math.isfinite(a.ic)):
        fail("--ic must be a positive current")
    if not 1 <= a.nx <= 10:
        fail("--nx is 1..10, as the kit's npn13G2")
    p = load(a.models, a.corner, a.nx)
    r = solve(p, a.ic, a.vce, a.temp, not a.no_selfheat)
    iso = solve(p, a.ic, a.vce, a.temp, False)
    t = r["t"]
    mv = 1e3
    print(f"npn13G2 Nx={a.nx}, {a.corner}, IC = {a.ic * 1e6:.1f} uA, VCE = {a.vce:.3f} V, "
          f"ambient {a.temp:g} C, self-heating {'off' if a.no_selfheat else 'on'}")
    print(f"models: {a.models}")
    print("corner multipliers: " + " ".join(f"{k}={v:g}" for k, v in sorted(p["_corner"].items())))
    print(f"RTH = selft * 3.26e3 * (4/Nx)^0.9 = {p['rth']:.1f} K/W (selft = {p['_selft']:g}), "
          f"|| Rt {p['rt']:.3g} Ohm -> {r['rth_eff']:.1f} K/W")
    print(f"P = IC*VCE + IB*VBE = {r['power'] * 1e6:.2f} uW")
    print(f"dT = RTH * P = {r['dtemp']:.3f} K; subckt dtemp = {p['_dtemp']:g} K; "
          f"device at {a.temp + p['_dtemp'] + r['dtemp']:.3f} C")
    amb = r["amb"]
    print(f"at the ambient: VT = {amb['vt'] * mv:.4f} mV, IS = {amb['is']:.4e} A, NF = {amb['nf']:.5f} "
          f"(IS(TNOM) = {p['is']:.4e} A, NF(TNOM) = {p['nf']:g}, TNOM = {p['tnom']:g} C)")
    print(f"at the device:  VT = {t['vt'] * mv:.4f} mV, IS = {t['is']:.4e} A, NF = {t['nf']:.5f}")
    print(f"qdbe = {r['qdbe']:.4f} V (PE(T) = {t['pe']:.4f} V), qdbc = {r['qdbc']:.4f} V at Vbci = {r['vbci']:.4f} V")
    print(f"q1 = 1 + qdbe/VER + qdbc/VEF = {r['q1']:.5f} (VER = {t['ver']:g} V, VEF = {t['vef']:g} V)")
    print(f"q2 = Ifi/IKF = {r['q2']:.5f} (IKF = {t['ikf'] * 1e3:.4g} mA)")
    print(f"qb = (q1 + sqrt(q1^2 + 4 q2))/2 = {r['qb']:.5f}")
    print(f"IB = IBEI-term {r['ibe_i'] * 1e9:.2f} nA + IBEN-term {r['ibe_n'] * 1e9:.3f} nA "
          f"+ base-collector {r['ibc'] * 1e12:.3f} pA = {r['ib'] * 1e9:.2f} nA; beta = IC/IB = {r['beta']:.1f}")
    print(f"Itzr + Ibc (reverse terms) = {r['itzr_ibc'] * 1e12:.3f} pA; Vrci = {r['vrci'] * mv:.3f} mV")
    early = t["nf"] * t["vt"] * math.log(r["q1"])
    rows = [
        ("ideal, ambient", "NF*VT*ln(IC/IS + 1)", f"{r['ideal_amb']:.6f} V"),
        ("self-heating, ideal", "the same at the device temperature", f"{(r['ideal'] - r['ideal_amb']) * mv:+.3f} mV"),
        ("Early (VER, VEF)", "NF*VT*ln(q1)", f"{early * mv:+.3f} mV"),
        ("high injection (IKF)", "NF*VT*ln(qb/q1) (+ reverse terms)", f"{(r['qb_term'] - early) * mv:+.3f} mV"),
        ("emitter resistance", f"IE*RE, {r['ie'] * 1e6:.2f} uA * {t['re']:.3f} Ohm", f"{r['v_re'] * mv:+.3f} mV"),
        ("extrinsic base", f"IB*RBX, RBX = {t['rbx']:.3f} Ohm", f"{r['v_rbx'] * mv:+.4f} mV"),
        ("intrinsic base", f"IB*RBI/qb, RBI = {t['rbi']:.3f} Ohm", f"{r['v_rbi'] * mv:+.4f} mV"),
    ]
    print("terms of VBE (they add up to VBE):")
    for name, formula, value in rows:
        print(f"  {name:<21} {formula:<38} {value:>12}")
    print(f"Vbei = {r['vbei']:.6f} V")
    print(f"isothermal VBE (device at {a.temp + p['_dtemp']:g} C) = {iso['vbe']:.6f} V; "
          f"self-heating, all terms = {(r['vbe'] - iso['vbe']) * mv:+.3f} mV")
    print(f"VBE = {r['vbe']:.6f} V")
    if a.sim is not None:
        diff = r["vbe"] - a.sim
        inside = abs(diff) <= a.band
        print(f"simulated VBE = {a.sim:.6f} V; hand - sim = {diff * mv:+.3f} mV; "
              f"band +-{a.band * mv:g} mV: {'inside' if inside else 'outside the band'}")
        if not inside:
            sys.exit(1)


if __name__ == "__main__":
    main()
