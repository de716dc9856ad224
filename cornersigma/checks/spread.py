import json
import re
from pathlib import Path

from .. import build
from ..variation import (CHANGED, MODEL_PARAMETERS, PARAMETERS, VARIATION, VariationError, parse_listing,
                         parse_values, spread)

# The decks print each value with 10 significant digits and the nominal run with 12
ROUNDING = 1e-9

_X = re.compile(r"^\*\s*x\s+" + r"\s+".join(PARAMETERS) + r"\s*=\s*(.*)$")
_LISTING = re.compile(r"^\*\s*nominal listing\s+(\S+)\s+values\s+(\S+)\s*$")
_ALTERMOD = re.compile(r"^altermod\s+@(\S+)\[(\w+)\]\s*=\s*(\S+)$", re.I)


class SpreadError(RuntimeError):
    pass


def deck_notes(text):
    """X and the nominal run folders that a deck names in its title comments."""
    x = listing = None
    for line in text.splitlines():
        found = _X.match(line.strip())
        if found:
            try:
                x = [float(word) for word in found.group(1).split()]
            except ValueError:
                raise SpreadError(f"X line '{line.strip()}' holds a word that is not a number") from None
            if len(x) != len(PARAMETERS):
                raise SpreadError(f"X line '{line.strip()}' holds {len(x)} values, expected {len(PARAMETERS)}")
        found = _LISTING.match(line.strip())
        if found:
            listing = (found.group(1), found.group(2))
    if x is None:
        raise SpreadError("deck gives no X line")
    if listing is None:
        raise SpreadError("deck names no nominal listing")
    return x, listing


def altermod_values(text):
    """(model, parameter) -> value of every altermod line; a line that holds anything else fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.strip()
        if not words.lower().startswith("altermod"):
            continue
        match = _ALTERMOD.match(words)
        if match is None:
            raise SpreadError(f"line {number}: '{words}' is not one parameter set on one model")
        key = (match.group(1), match.group(2).lower())
        if key in found:
            raise SpreadError(f"line {number}: {key[1]} of {key[0]} is set twice")
        try:
            found[key] = float(match.group(3))
        except ValueError:
            raise SpreadError(f"line {number}: '{match.group(3)}' is not a number") from None
    return found


def expected_change(parameter, nominal, length, width, x, spread_3sigma):
    """The change of the effective dimension or of the parameter that X asks for, and the same
    change read from a parameter's new value: twice the lint, dlc, wint or dwc change with the sign
    of Leff = L - 2 lint (Weff = W - 2 wint), the change itself for vth0, toxe and toxp."""
    group = next(name for name in PARAMETERS if parameter in MODEL_PARAMETERS[name])
    sigma = spread_3sigma / 3
    if group == "lint":
        return x[0] * sigma * length, lambda value: -2 * (value - nominal)
    if group == "wint":
        return -x[1] * sigma * width, lambda value: -2 * (value - nominal)
    return x[PARAMETERS.index(group)] * sigma * nominal, lambda value: value - nominal


def check_deck(text, instances, values, spread_3sigma, x):
    """Every instance model's every varied parameter set once, each to its shift within rounding."""
    lines = altermod_values(text)
    by_model = {instance["model"]: instance for instance in instances.values()}
    unknown = sorted({model for model, _ in lines if model not in by_model})
    if unknown:
        raise SpreadError(f"altermod names model copies that the nominal run did not list: {', '.join(unknown)}")
    missing = [f"{parameter} of {model}" for model in sorted(by_model) for parameter in CHANGED
               if (model, parameter) not in lines]
    if missing:
        raise SpreadError(f"no altermod line for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    worst = 0.0
    for (model, parameter), value in lines.items():
        instance = by_model[model]
        nominal = values[model][parameter]
        expected, read = expected_change(parameter, nominal, instance["l"], instance["w"], x, spread_3sigma)
        allowed = ROUNDING * (abs(value) + abs(nominal)) * 2
        miss = abs(read(value) - expected)
        if miss > allowed:
            raise SpreadError(f"{parameter} of {model} = {value:.10g} changes it by {read(value):.6g} against "
                              f"{expected:.6g} for X = {x} at spread {spread_3sigma:g}")
        worst = max(worst, miss / allowed if allowed else 0.0)
    return len(lines), worst


def same_x(manifest_x, deck_x):
    """The X that the manifest gives a deck against the X in the deck's own note, to rounding."""
    if manifest_x is None:
        raise SpreadError("the manifest gives the deck no X")
    try:
        manifest_x = [float(value) for value in manifest_x]
    except (TypeError, ValueError):
        raise SpreadError(f"the manifest's X {manifest_x!r} is not a list of numbers") from None
    if len(manifest_x) != len(deck_x) or any(abs(a - b) > ROUNDING * max(1.0, abs(a), abs(b))
                                              for a, b in zip(manifest_x, deck_x)):
        raise SpreadError(f"the manifest gives X = {manifest_x}, the deck's note X = {deck_x}")


_DRAW = re.compile(r"^\*\s*draw\s+(\d+)\s*$")


def draw_blocks(text):
    """(title, [text of each draw]) of a Monte Carlo run that runs its draws one after another; no
    draws for any other deck. An altermod line outside the draws fails."""
    title, blocks, current, ended = [], [], None, False
    for line in text.splitlines():
        stripped = line.strip()
        found = _DRAW.match(stripped)
        if found:
            if int(found.group(1)) != len(blocks) or ended:
                raise SpreadError(f"draw {found.group(1)} comes out of order")
            current = []
            blocks.append(current)
        elif stripped == "* end of draws":
            current, ended = None, True
        elif current is not None:
            current.append(line)
        else:
            if blocks and stripped.lower().startswith("altermod"):
                raise SpreadError(f"'{stripped}' stands outside every draw")
            title.append(line)
    if blocks and not ended:
        raise SpreadError("the draws have no end line, so the deck was cut short")
    return "\n".join(title), ["\n".join(block) for block in blocks]


def check_folder(folder, spread_3sigma, manifest_x, root="."):
    """One rendered deck against its nominal runs and against the X its manifest entry gives, which
    is the X that the fit and the direct sensitivities read. A Monte Carlo run is checked draw by
    draw, against the list of X its entry gives."""
    text = (Path(folder) / "deck.sp").read_text()
    title, blocks = draw_blocks(text)
    listing = value_run = None
    for line in title.splitlines():
        found = _LISTING.match(line.strip())
        if found:
            listing, value_run = found.group(1), found.group(2)
    if listing is None:
        raise SpreadError("deck names no nominal listing")
    logs = [Path(root) / run / "ngspice.log" for run in (listing, value_run)]
    for log in logs:
        if not log.is_file():
            raise SpreadError(f"nominal run output {log} missing")
    instances = parse_listing(logs[0].read_text(errors="replace"))
    values = parse_values(logs[1].read_text(errors="replace"), [i["model"] for i in instances.values()])
    if not blocks:
        x, _ = deck_notes(text)
        same_x(manifest_x, x)
        return check_deck(text, instances, values, spread_3sigma, x)
    if not isinstance(manifest_x, list) or len(manifest_x) != len(blocks):
        raise SpreadError(f"the manifest gives {len(manifest_x) if isinstance(manifest_x, list) else 'no'} X "
                          f"for {len(blocks)} draws")
    count, worst = 0, 0.0
    for index, (block, expected) in enumerate(zip(blocks, manifest_x)):
        x, _ = deck_notes(block + f"\n* nominal listing {listing} values {value_run}")
        try:
            same_x(expected, x)
            found, ratio = check_deck(block, instances, values, spread_3sigma, x)
        except SpreadError as exc:
            raise SpreadError(f"draw {index}: {exc}") from None
        count, worst = count + found, max(worst, ratio)
    return count, worst


def main():
    try:
        spread_3sigma = spread()
    except VariationError as exc:
        print(f"spread FAIL: {exc}")
        return False
    manifests = sorted(VARIATION.glob("*.json"))
    manifests = [path for path in manifests if not path.name.endswith("_summary.json")]
    if not manifests:
        print(f"spread FAIL: no variation decks rendered ({VARIATION} holds no manifest)")
        return False
    ok, decks, lines, failures = True, 0, 0, []
    for path in manifests:
        try:
            entries = json.loads(path.read_text())
        except (OSError, ValueError) as exc:
            failures.append(f"{path}: {exc}")
            ok = False
            continue
        if not isinstance(entries, list) or not entries:
            failures.append(f"{path}: the manifest lists no deck")
            ok = False
            continue
        for entry in entries:
            try:
                count, _ = check_folder(entry["folder"], spread_3sigma, entry.get("x"))
            except (SpreadError, VariationError, OSError, KeyError, TypeError) as exc:
                failures.append(f"{entry.get('folder') if isinstance(entry, dict) else entry}: {exc}")
                ok = False
                continue
            decks += 1
            lines += count
    if decks == 0:
        ok = False
    for failure in failures[:10]:
        print(f"  {failure}")
    (build.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (build.BUILD / "reports" / "spread.json").write_text(json.dumps(
        {"spread_3sigma": spread_3sigma, "decks": decks, "lines": lines, "failures": failures}, indent=1) + "\n")
    if ok:
        print(f"spread PASS: {decks} decks, {lines} altermod lines, each within rounding of its shift")
    else:
        print(f"spread FAIL: {len(failures)} failures, {decks} decks judged")
    return ok
