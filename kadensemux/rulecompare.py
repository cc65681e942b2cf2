# Rule comparison against the tech module of ihp-gdsfactory

import argparse
import ast
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kadensemux import rules

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT_PATH = ROOT / "tech" / "layout_rules.toml"

LAYER_CLASS = "LayerMapIHP"
VALUE_CLASS = "TechIHP"

# our layer name -> package field, where the rule "X" -> "Xdrawing",
# "X.purpose" -> "Xpurpose" does not hold
LAYER_EXCEPTIONS = {
    "prBoundary": "prBoundaryboundary",   # (189, 4)
}

# package field of TechIHP -> our rule name in kadensemux/rules.py
FIELD_RULES = {
    "grid": "GRID",
    "nmos_min_width": "MOS_W_MIN",
    "pmos_min_width": "MOS_W_MIN",
    "nmos_min_length": "MOS_L_MIN",
    "pmos_min_length": "MOS_L_MIN",
    "cont_size": "Cnt_a",
    "cont_spacing": "Cnt_b",
    "cont_enc_active": "Cnt_c",
    "cont_enc_poly": "Cnt_d",
    "cont_b1": "Cnt_b1",
    "cont_b1_nr": "Cnt_b1_count",
    "cont_gate_dist": "Cnt_f",
    "via1_size": "V1_a",
    "via1_spacing": "V1_b",
    "via1_size_rf": "V1_a",
    "via1_spacing_narrow": "V1_b",
    "via1_enc": "V1_c",
    "via1_endcap": "V1_c1",
    "metal1_width": "M1_a",
    "metal1_spacing": "M1_b",
    "m1_over": "M1_c",
    "m1_endcap": "M1_c1",
    "metal2_width": "Mn_a",
    "metal2_spacing": "Mn_b",
    "gatpoly_activ_over": "Gat_c",
    "gat_d": "Gat_d",
    "psd_activ_over": "pSD_c",
    "psd_gate_over_lv": "pSD_i",
    "pSD_a": "pSD_a",
    "nw_activ_over_lv": "NW_c",
    "ptap1_min_size": "TAP_SIZE_MIN",
    "ntap1_min_size": "TAP_SIZE_MIN",
}
# Left out for want of a single rule: cont_enc_metal (M1.c or M1.c1) and via1_enc_metal (V1.c or V1.c1).
# Left out as not NW.c: rf_nw_pmos_lv, the NWell margin of rfpmos around its guard ring, an N+Activ NWell tie.

DOCUMENT = "layout rules"
EPS = 1e-9


class RuleCompareError(ValueError):
    pass


@dataclass(frozen=True)
class Unparsed:
    """An entry of the tech module whose value is no plain literal of its kind."""
    path: Path
    line: int
    name: str
    text: str
    kind: str

    def message(self):
        return f"{self.path}:{self.line}: {self.name} = {self.text} is not a plain {self.kind} literal"


@dataclass(frozen=True)
class Reference:
    """One entry of the document table: a value, or None where the document states none."""
    value: object
    section: str
    rule: str
    note: str


@dataclass(frozen=True)
class Document:
    path: Path
    rules: dict
    layers: dict


@dataclass(frozen=True)
class Row:
    kind: str           # "layer" or "rule"
    field: str          # package field
    name: str           # our layer or rule name
    package: object     # None when the package lacks the field
    ours: object
    reference: Reference

    @property
    def label(self):
        return self.name if self.kind == "layer" else rule_label(self.name)

    @property
    def in_package(self):
        return self.package is not None

    @property
    def package_differs(self):
        if not self.in_package:
            return False
        if not _same(self.package, self.ours):
            return True
        return self.reference.value is not None and not _same(self.package, self.reference.value)

    @property
    def ours_differs(self):
        return self.reference.value is not None and not _same(self.ours, self.reference.value)


def _same(a, b):
    if isinstance(a, tuple) or isinstance(b, tuple):
        return a == b
    return math.isclose(a, b, rel_tol=0.0, abs_tol=EPS)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _is_layer(value):
    return (isinstance(value, tuple) and len(value) == 2
            and all(isinstance(v, int) and not isinstance(v, bool) for v in value))


# tech module

def _literal(path, class_name, node, target, value, kind, accept):
    name = f"{class_name}.{target}"
    if value is None:
        return Unparsed(path, node.lineno, name, "(no value)", kind)
    try:
        result = ast.literal_eval(value)
    except (ValueError, TypeError, SyntaxError, MemoryError, RecursionError):
        result = None
    if result is not None and accept(result):
        return result
    return Unparsed(path, node.lineno, name, ast.unparse(value), kind)


def _entries(path, cls, kind, accept):
    entries = {}
    for node in cls.body:
        if isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name):
            target, value = node.target.id, node.value
        elif (isinstance(node, ast.Assign) and len(node.targets) == 1
              and isinstance(node.targets[0], ast.Name)):
            target, value = node.targets[0].id, node.value
        else:
            continue
        entries[target] = _literal(path, cls.name, node, target, value, kind, accept)
    return entries


def parse_tech(path):
    """Read LayerMapIHP and TechIHP of a tech module with ast.

    Returns (layers, values): field name -> (layer, datatype) and field name ->
    number. An entry whose value is no plain literal of its kind is kept as an
    Unparsed, which compare() rejects when the entry is shared with ours.
    """
    path = Path(path)
    try:
        source = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleCompareError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RuleCompareError(f"{path}: not Python: the file is not UTF-8 text") from None
    except OSError as error:
        raise RuleCompareError(f"{path}: cannot read: {error.strerror}") from None
    try:
        tree = ast.parse(source, filename=str(path))
    except SyntaxError as error:
        raise RuleCompareError(f"{path}: not Python: {error.msg} at line {error.lineno}") from None
    except ValueError as error:
        raise RuleCompareError(f"{path}: not Python: {error}") from None

    classes = {node.name: node for node in tree.body if isinstance(node, ast.ClassDef)}
    missing = [name for name in (LAYER_CLASS, VALUE_CLASS) if name not in classes]
    if missing:
        raise RuleCompareError(f"{path}: no class {' and no class '.join(missing)}")
    layers = _entries(path, classes[LAYER_CLASS], "(layer, datatype)", _is_layer)
    values = _entries(path, classes[VALUE_CLASS], "number", _is_number)
    return layers, values


# document table

def _reference(path, table, name, entry, value_key):
    where = f"{path}: [{table}] {name}"
    if not isinstance(entry, dict):
        raise RuleCompareError(f"{where}: must be a table")
    allowed = {value_key, "section", "rule", "note", "stated" if table == "rules" else "listed"}
    unknown = sorted(set(entry) - allowed)
    if unknown:
        raise RuleCompareError(f"{where}: unknown key '{unknown[0]}'")
    note = entry.get("note", "")
    if not isinstance(note, str):
        raise RuleCompareError(f"{where}: note must be a string")

    flag = "stated" if table == "rules" else "listed"
    if entry.get(flag, True) is False:
        if value_key in entry:
            raise RuleCompareError(f"{where}: {flag} = false with a {value_key}")
        if not note:
            raise RuleCompareError(f"{where}: {flag} = false needs a note")
        return Reference(None, "", "", note)
    if entry.get(flag, True) is not True:
        raise RuleCompareError(f"{where}: {flag} must be true or false")
    if value_key not in entry:
        raise RuleCompareError(f"{where}: missing key '{value_key}'")

    value = entry[value_key]
    if table == "rules":
        if not _is_number(value):
            raise RuleCompareError(f"{where}: value must be a number, not {value!r}")
        section = entry.get("section")
        if not isinstance(section, str) or not section:
            raise RuleCompareError(f"{where}: missing section")
    else:
        value = tuple(value) if isinstance(value, list) else value
        if not _is_layer(value):
            raise RuleCompareError(f"{where}: gds must be [layer, datatype], not {entry[value_key]!r}")
        section = entry.get("section", "2")
    rule = entry.get("rule", "")
    if not isinstance(rule, str):
        raise RuleCompareError(f"{where}: rule must be a string")
    return Reference(value, section, rule, note)


def load_document(path=None):
    """Read the table of SG13G2 Layout Rules values (tech/layout_rules.toml)."""
    path = Path(path) if path else DOCUMENT_PATH
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleCompareError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleCompareError(f"{path}: cannot read: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleCompareError(f"{path}: not valid TOML: {error}") from None

    tables = {}
    for table, value_key in (("rules", "value"), ("layers", "gds")):
        entries = data.get(table)
        if not isinstance(entries, dict):
            raise RuleCompareError(f"{path}: missing table [{table}]")
        tables[table] = {name: _reference(path, table, name, entry, value_key)
                         for name, entry in entries.items()}
    return Document(path, tables["rules"], tables["layers"])


# comparison

def package_layer_name(name):
    """Field of LayerMapIHP for one of our layer names."""
    if name in LAYER_EXCEPTIONS:
        return LAYER_EXCEPTIONS[name]
    if "." in name:
        return name.replace(".", "", 1)
    return name + "drawing"


def rule_label(name):
    """Rule name as the document writes it: M1_a -> M1.a; other names are kept."""
    match = re.fullmatch(r"([A-Za-z]+\d*)_([a-z]\d*)", name)
    return f"{match.group(1)}.{match.group(2)}" if match else name


def _package_value(entries, field):
    value = entries.get(field)
    if isinstance(value, Unparsed):
        raise RuleCompareError(value.message())
    return value


def compare(layers, values, document, ours_layers, ours_values):
    """One Row per layer of ours and per mapped package field, in table order."""
    rows = []
    for name, ours in ours_layers.items():
        if name not in document.layers:
            raise RuleCompareError(f"{document.path}: no entry for layer '{name}'")
        field = package_layer_name(name)
        rows.append(Row("layer", field, name, _package_value(layers, field), tuple(ours),
                        document.layers[name]))
    for field, name in FIELD_RULES.items():
        if name not in ours_values:
            raise RuleCompareError(f"our rule table has no '{name}'")
        if name not in document.rules:
            raise RuleCompareError(f"{document.path}: no entry for rule '{name}'")
        rows.append(Row("rule", field, name, _package_value(values, field), ours_values[name],
                        document.rules[name]))
    return rows


# report

def _text(value):
    if isinstance(value, tuple):
        return "/".join(str(v) for v in value)
    return f"{value:g}"


def _document_text(row):
    ref = row.reference
    if ref.value is None:
        return f"{DOCUMENT} not in section 2" if row.kind == "layer" else f"{DOCUMENT} not stated"
    where = f"{ref.section}, {ref.rule}" if ref.rule else ref.section
    return f"{DOCUMENT} {_text(ref.value)} ({where})"


def format_row(row):
    if not row.in_package:
        status, package = "missing", "package has no such field"
    else:
        status = "differs" if row.package_differs else "same"
        package = f"package {_text(row.package)}"
    return f"{status:<7}  {row.field}  {row.label}  {package}  ours {_text(row.ours)}  {_document_text(row)}"


def format_defect(row):
    return (f"DEFECT   {row.label}  ours {_text(row.ours)} differs from {_document_text(row)}; "
            f"fix kadensemux/rules.py")


def summary(rows):
    shared = [r for r in rows if r.in_package]
    differs = sum(r.package_differs for r in shared)
    missing = len(rows) - len(shared)
    defects = sum(r.ours_differs for r in rows)
    return (f"summary  {len(shared)} shared: {len(shared) - differs} same, {differs} differ; "
            f"{missing} not in the package; {defects} of ours differ from the {DOCUMENT}")


def ours_values():
    return {name: value for name, value in vars(rules).items()
            if not name.startswith("_") and _is_number(value)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kadensemux.rulecompare",
        description="Compare the layers and rules of ihp-gdsfactory's tech module with ours "
                    "and with the SG13G2 Layout Rules.")
    parser.add_argument("tech", type=Path, metavar="TECH_PY", help="ihp/tech.py of ihp-gdsfactory")
    parser.add_argument("--rules", type=Path, default=DOCUMENT_PATH,
                        help="table of layout rule values (default: tech/layout_rules.toml)")
    args = parser.parse_args(argv)

    # The tech module imports gdsfactory, so it is parsed and never imported.
    # Status 2 is an unreadable input and 1 a value of ours that differs from
    # the layout rules; a package value that differs is only printed.
    try:
        layers, values = parse_tech(args.tech)
        document = load_document(args.rules)
        rows = compare(layers, values, document, rules.LAYERS, ours_values())
    except RuleCompareError as error:
        print(f"rulecompare: error: {error}", file=sys.stderr)
        return 2

    print(f"rulecompare: {args.tech} against kadensemux/rules.py and {document.path}")
    for row in rows:
        print(format_row(row))
    defects = [row for row in rows if row.ours_differs]
    for row in defects:
        print(format_defect(row))
    print(summary(rows))
    return 1 if defects else 0


if __name__ == "__main__":
    sys.exit(main())
