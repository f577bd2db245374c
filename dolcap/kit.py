import os
import re
from dataclasses import dataclass

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SPICE_SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

MIM_SUBCKT = "sky130_fd_pr__cap_mim_m3_1"

MIM_LAW = (
    "wc={w+sw_cap_mim_dw*1e6}",
    "lc={l+sw_cap_mim_dw*1e6}",
    "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}",
    "c={carea}",
)

TT_INCLUDES = (
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_capacitors.spice",
)

KLAYOUT_RULES = (
    "capm.1", "capm.2a", "capm.2b", "capm.3", "capm.4", "capm.5", "capm.11",
    "via2.1a_a", "via2.2", "via2.4", "m3.4",
    "via3.1_a", "via3.2", "via3.4", "m4.3",
    "m3.1", "m3.2", "m4.1", "m4.2", "m4.5ab",
)

# rule key: (statement before the value, tag that opens the quoted message)
MAGIC_RULES = {
    "magic:capm.11": ("spacing *metal3 *mimcap", "capm.11"),
    "magic:capm.8": ("spacing via2 *mimcap", "capm.8"),
    "magic:capm.4": ("surround *mimcc *mimcap", "capm.4"),
    "magic:mimcc.width": ("width mimcc/c1", "via3.1"),
}

EXTRACT_LINES = {
    "m4_m3_overlap": "defaultoverlap allm4 metal4 allm3 metal3",
    "m4_m3_sideoverlap": "defaultsideoverlap allm4 metal4 allm3 metal3",
    "m3_m4_sideoverlap": "defaultsideoverlap allm3 metal3 allm4 metal4",
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Fact:
    value: float
    unit: str
    path: str
    line: int


@dataclass(frozen=True)
class KitFacts:
    kit: str
    pdk_root: str
    mim_ca: Fact
    mim_dw: Fact
    mim_mm: Fact
    mismatch_factor: Fact
    m4_m3_overlap: Fact
    m4_m3_sideoverlap: Fact
    m3_m4_sideoverlap: Fact
    rules: dict[str, Fact]
    ngspice_mm: Fact
    ngspice_dw: Fact
    ngspice_cperim: Fact


def failure(path, parameter, what):
    return KitError(f"{path}: {parameter}: {what}".replace("\n", " "))


def read_lines(path, parameter):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise failure(path, parameter, "file not found") from None
    except OSError as error:
        raise failure(path, parameter, f"cannot read ({error.strerror})") from None


def number(text, path, parameter, line, suffixes=False):
    pattern = rf"({NUMBER})(meg|[fpnumk])?" if suffixes else rf"({NUMBER})()"
    match = re.fullmatch(pattern, text.strip(), re.IGNORECASE)
    if not match:
        raise failure(path, parameter, f"line {line}: value '{text.strip()}' is not a number")
    return float(match.group(1)) * SPICE_SUFFIXES[(match.group(2) or "").lower()]


def fact(raw, scale, unit, path, line):
    return Fact(float(f"{raw * scale:.12g}"), unit, os.path.abspath(path), line)


def spice_section(path, name):
    lines = read_lines(path, name)
    start = next((i for i, text in enumerate(lines) if re.fullmatch(rf"\.lib\s+{re.escape(name)}\s*", text.strip())), None)
    if start is None:
        raise failure(path, name, f"no '.lib {name}' section")
    stop = next((i for i in range(start + 1, len(lines)) if re.match(r"\.endl\b", lines[i].strip())), None)
    if stop is None:
        raise failure(path, name, f"section '.lib {name}' has no '.endl'")
    return lines, start, stop


def check_includes(path, section="tt", expected=TT_INCLUDES):
    lines, start, stop = spice_section(path, section)
    included = set()
    for text in lines[start:stop]:
        match = re.match(r"\.include\s+[\"']?([^\"'\s]+)", text.strip())
        if match:
            included.add(os.path.normpath(match.group(1)))
    for name in expected:
        if os.path.normpath(name) not in included:
            raise failure(path, section, f"section '.lib {section}' does not include {name}")


def find_spice_param(path, name, lines, start=0, stop=None):
    pattern = re.compile(rf"(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*(.*)", re.IGNORECASE)
    for i in range(start, len(lines) if stop is None else stop):
        text = lines[i].strip()
        if text.startswith("*"):
            continue
        match = pattern.match(text)
        if match:
            return i + 1, match.group(1).split(";")[0].strip()
    raise failure(path, name, "parameter not found")


def read_param(path, name, scale=1.0, unit="", section=None):
    if section is None:
        lines, start, stop = read_lines(path, name), 0, None
    else:
        lines, start, stop = spice_section(path, section)
    line, value = find_spice_param(path, name, lines, start, stop)
    return fact(number(value, path, name, line, suffixes=True), scale, unit, path, line)


def read_nominal(path, name, scale=1.0, unit=""):
    line, value = find_spice_param(path, name, read_lines(path, name))
    braces = re.match(r"\{([^{}]*)\}", value)
    nominal = re.match(rf"\s*({NUMBER})\s*(?:[-+].*)?$", braces.group(1)) if braces else None
    if not nominal:
        raise failure(path, name, f"line {line}: nominal part of '{value}' is not a number")
    return fact(float(nominal.group(1)), scale, unit, path, line)


def read_constant(path, name, scale=1.0, unit=""):
    line, value = find_spice_param(path, name, read_lines(path, name))
    expression = value.strip("'\"{} ")
    terms = re.split(r"(?<![eE*/(])(?=[-+])", expression.replace(" ", ""))
    constants = [term for term in terms if re.fullmatch(NUMBER, term)]
    if len(constants) != 1:
        raise failure(path, name, f"line {line}: no single constant term in '{value}'")
    return fact(float(constants[0]), scale, unit, path, line)


def read_czero_mm(path):
    lines = read_lines(path, "czero")
    law = re.compile(r"\*\s*0\.01\s*\*\s*([^*\s]+)\s*\*\s*\(\s*carea\s*\+\s*cperim\s*\)\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*mf\s*\)")
    for i, text in enumerate(lines):
        if re.match(r"\.param\s+czero\s*=", text.strip()):
            match = law.search(text)
            if not match:
                raise failure(path, "czero", f"line {i + 1}: law is not '...*0.01*<mm>*(carea + cperim)/sqrt(wc*lc*mf)'")
            return fact(number(match.group(1), path, "czero", i + 1), 1.0, "%*um", path, i + 1)
    raise failure(path, "czero", "parameter not found")


def check_mim_law(path, subckt=MIM_SUBCKT):
    lines = read_lines(path, subckt)
    start = next((i for i, text in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", text.strip() + " ")), None)
    if start is None:
        raise failure(path, subckt, "subckt not found")
    stop = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i].strip())), len(lines))
    body = "".join("".join(text.split()) for text in lines[start:stop] if not text.strip().startswith("*"))
    for term in MIM_LAW:
        if term not in body:
            raise failure(path, subckt, f"line {start + 1}: capacitance law lacks '{term}'")
    return start + 1


def tech_section(path, parameter, name):
    lines = read_lines(path, parameter)
    start = next((i for i, text in enumerate(lines) if text.strip() == name and not text[:1].isspace()), None)
    if start is None:
        raise failure(path, parameter, f"no '{name}' section")
    stop = next((i for i in range(start + 1, len(lines)) if lines[i].strip() == "end"), len(lines))
    return lines, start, stop


def read_extract(path, key):
    statement = EXTRACT_LINES[key]
    lines, start, stop = tech_section(path, key, "extract")
    pattern = re.compile(r"\s+".join(map(re.escape, statement.split())) + r"\s+(\S+)\s*(?:#.*)?$")

    # lines under "variants *" hold for the nominal variant as well
    styles = 0
    microns = False
    nominal = True
    for i in range(start + 1, stop):
        text = lines[i].strip()
        if re.match(r"style\s", text):
            styles += 1
            if styles > 1:
                break
        elif re.match(r"units\s+microns\b", text):
            microns = True
        elif text.startswith("variants"):
            variants = (text.split(None, 1) + [""])[1]
            nominal = variants.strip() == "*" or "" in re.findall(r"\(([^)]*)\)", variants)
        elif nominal and pattern.match(text):
            if not microns:
                raise failure(path, key, f"line {i + 1}: extract style has no 'units microns' before this line")
            value = number(pattern.match(text).group(1), path, key, i + 1)
            unit = "aF/um2" if statement.startswith("defaultoverlap") else "aF/um"
            return fact(value, 1.0, unit, path, i + 1)
    raise failure(path, key, f"'{statement}' not found in the nominal variants of the first extract style")


def statements(lines, start, stop):
    """(first line index, text) of each statement of a tech-file section, continuations joined, no comments."""
    i = start + 1
    while i < stop:
        first = i
        text = lines[i].strip()
        while text.endswith("\\") and i + 1 < stop:
            i += 1
            text = text[:-1] + " " + lines[i].strip()
        i += 1
        if not text.startswith("#"):
            yield first, text


def read_magic_rule(path, key):
    statement, tag = MAGIC_RULES[key]
    lines, start, stop = tech_section(path, key, "drc")
    pattern = re.compile(r"\s+".join(map(re.escape, statement.split())) + r"\s+(\S+)")

    # the rule tag sits in the message, often on a backslash continuation; the fact keeps the value's line
    for first, text in statements(lines, start, stop):
        if not pattern.match(text):
            continue
        if not re.search(rf"\(\s*{re.escape(tag)}(?![\w.])", text):
            raise failure(path, key, f"line {first + 1}: rule message lacks '({tag}'")
        value = number(pattern.match(text).group(1), path, key, first + 1)
        return fact(value, 1e-3, "um", path, first + 1)
    raise failure(path, key, f"'{statement}' not found in the drc section")


def read_klayout_rule(path, name):
    lines = read_lines(path, name)
    output = f'.output("{name}"'
    for i, text in enumerate(lines):
        if text.lstrip().startswith("#") or output not in text:
            continue
        check = text.split(output)[0]
        match = re.search(rf"[(,]\s*({NUMBER})\s*[,)]", check)
        if not match:
            raise failure(path, name, f"line {i + 1}: no numeric argument in '{check.strip()}'")
        return fact(float(match.group(1)), 1.0, "um", path, i + 1)
    raise failure(path, name, "rule not found")


def read_grid(path):
    lines = read_lines(path, "grid")
    for i, text in enumerate(lines):
        if text.lstrip().startswith("#"):
            continue
        match = re.search(r"\.ongrid\(([^)]*)\)", text)
        if match:
            return fact(number(match.group(1), path, "grid", i + 1), 1.0, "um", path, i + 1)
    raise failure(path, "grid", "no ongrid check found")


def load(pdk_root=None, kit=None):
    """pdk_root defaults to $PDK_ROOT, kit to $PDK or 'sky130A'."""
    root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    kit = kit or os.environ.get("PDK") or "sky130A"
    if not root:
        raise KitError("$PDK_ROOT: PDK_ROOT: not set")
    root = os.path.abspath(root)
    if not os.path.isdir(root):
        raise failure(root, "PDK_ROOT", "not a folder")
    base = os.path.join(root, kit)
    if not os.path.isdir(base):
        raise failure(base, "kit", f"no folder for kit '{kit}'")

    # model set the sign-off tool simulates
    combined = os.path.join(base, "libs.tech", "combined")
    library = os.path.join(combined, "sky130.lib.spice")
    check_includes(library)
    parameters = os.path.join(combined, "continuous", "parameters_cap_nom.spice")
    check_mim_law(os.path.join(combined, "continuous", "models_capacitors.spice"))

    # magic and klayout decks
    tech = os.path.join(base, "libs.tech", "magic", f"{kit}.tech")
    deck = os.path.join(base, "libs.tech", "klayout", "drc", f"{kit}_mr.drc")
    rules = {name: read_klayout_rule(deck, name) for name in KLAYOUT_RULES}
    rules.update({key: read_magic_rule(tech, key) for key in MAGIC_RULES})
    rules["grid"] = read_grid(deck)

    # other model set, for the caveat only
    ngspice = os.path.join(base, "libs.tech", "ngspice")
    reference = os.path.join(base, "libs.ref", "sky130_fd_pr", "spice", f"{MIM_SUBCKT}.model.spice")

    return KitFacts(
        kit=kit,
        pdk_root=root,
        mim_ca=read_nominal(parameters, "sw_cap_mim_ca", 1e15, "fF/um2"),
        mim_dw=read_nominal(parameters, "sw_cap_mim_dw", 1e6, "um"),
        mim_mm=read_param(os.path.join(combined, "continuous", "models_global.spice"), "sw_mm_cmim", 100.0, "%*um"),
        mismatch_factor=read_param(library, "mismatch_factor", 1.0, "1", section="tt"),
        m4_m3_overlap=read_extract(tech, "m4_m3_overlap"),
        m4_m3_sideoverlap=read_extract(tech, "m4_m3_sideoverlap"),
        m3_m4_sideoverlap=read_extract(tech, "m3_m4_sideoverlap"),
        rules=rules,
        ngspice_mm=read_czero_mm(reference),
        ngspice_dw=read_param(os.path.join(ngspice, "sky130_fd_pr__model__r+c.model.spice"), "m3_dw", 1e6, "um"),
        ngspice_cperim=read_constant(os.path.join(ngspice, "parameters", "montecarlo.spice"), "cpmimc", 1e15, "fF/um"),
    )
