import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

ROUTE_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CONSTRAINT_GAP = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
INSTANCE_POWER = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
CORNER_LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)$", re.MULTILINE)
SECTIONS = ["constraints", "electrical", "slack"]


class ReportError(Exception):
    pass


@dataclass
class CornerTiming:
    setup_ns: float
    hold_ns: float
    electrical: int  # slew, capacitance and fanout limits broken
    unconstrained: int  # ports and endpoints that check_setup names

    @property
    def worst_ns(self):
        return worst_slack([self.setup_ns, self.hold_ns])


def report_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(values):
    values = list(values)
    if not values:
        raise ReportError("no slack to pick from")
    return min(values)


# LIBERTY
def corner_liberty(log):
    """Liberty files of each corner, as a stage of the flow read them."""
    corners = {}
    for corner, path in CORNER_LIBERTY.findall(log):
        corners.setdefault(corner, []).append(path)
    if not corners:
        raise ReportError("stage log reads no Liberty by corner")
    return corners


# ROUTING AND DRC
def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    if not text.strip():
        return 0
    count = len(ROUTE_VIOLATION.findall(text))
    if count == 0:
        raise ReportError("route DRC report has text but no 'violation type' entry")
    return count


def antenna_count(log):
    """Nets that break the antenna rule at the final check of the routing log."""
    found = ANTENNA_NETS.findall(log)
    if not found:
        raise ReportError("routing log has no antenna check result (ANT-0002)")
    return int(found[-1])


def klayout_drc_count(text):
    """Markers in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("KLayout DRC report has no report-database with items")
    return len(items.findall("item"))


# TIMING
def sections(text, required=SECTIONS):
    """Lines under each '## NAME' marker that the timing and power scripts print."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            if current in found:
                raise ReportError(f"section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line.rstrip())
    if "end" not in found:
        raise ReportError("log stops before its end marker")
    missing = [name for name in required if name not in found]
    if missing:
        raise ReportError(f"log has no section {', '.join(missing)}")
    return found


def corner_timing(text):
    found = sections(text)

    unconstrained = 0
    for line in found["constraints"]:
        if line.startswith("Warning:"):
            match = CONSTRAINT_GAP.match(line)
            if not match:
                raise ReportError(f"unexpected check_setup line: {line}")
            unconstrained += int(match.group(1))

    electrical = sum(1 for line in found["electrical"] if line.endswith("(VIOLATED)"))

    slacks = {}
    for line in found["slack"]:
        if not line.strip():
            continue
        match = WORST_SLACK.match(line.strip())
        if not match:
            raise ReportError(f"unexpected line among the slacks: {line}")
        side, value = match.groups()
        if side in slacks:
            raise ReportError(f"worst {side} slack given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"worst {side} slack '{value}' is not a number") from None
        # OpenSTA prints INF, or a huge number, where no path is constrained.
        if not math.isfinite(number) or abs(number) >= 1e6:
            raise ReportError(f"worst {side} slack is {value}: no constrained path")
        slacks[side] = number
    if set(slacks) != {"max", "min"}:
        raise ReportError("timing log lacks the worst setup or hold slack")

    return CornerTiming(slacks["max"], slacks["min"], electrical, unconstrained)


# POWER
@dataclass
class Power:
    total_w: float
    annotated: int  # pins whose activity comes from the dump
    unannotated: int
    instances: dict = field(default_factory=dict)  # total power of each instance, in W

    def largest(self, count):
        """The instances that draw the most, largest first."""
        ranked = sorted(self.instances.items(), key=lambda item: (-item[1], item[0]))
        return ranked[:count]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def power(text):
    """Total power and the dump's annotation count from the power script's log."""
    found = sections(text, ["annotation", "power"])

    counts = {}
    for line in found["annotation"]:
        match = ANNOTATION.match(line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"vcd", "unannotated"}:
        raise ReportError("power log lacks the annotated or unannotated pin count")

    totals = [POWER_TOTAL.match(line.strip()) for line in found["power"]]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"power report has {len(totals)} Total rows, expected one")
    internal, switching, leakage, total = (number(value, "power") for value in totals[0].groups())
    if min(switching, leakage, total) < 0.0:
        raise ReportError("power report has a negative power")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
        raise ReportError("power report's Total is not the sum of its parts")
    instances = instance_power(found.get("instances"), total)
    return Power(total, counts["vcd"], counts["unannotated"], instances)


def instance_power(lines, total):
    """Each instance's total power from report_power -instances, which must add up to the Total row."""
    if lines is None:
        raise ReportError("power log has no section instances")
    instances = {}
    for line in lines:
        if not line.strip() or line.startswith("-") or line.split()[0] in ("Internal", "Power"):
            continue
        match = INSTANCE_POWER.match(line.strip())
        if not match:
            raise ReportError(f"unexpected line among the instances: {line}")
        internal, switching, leakage, power = (number(value, "instance power") for value in match.groups()[:4])
        name = match.group(5)
        # The kit's Liberty gives some input transitions that leave the output still a negative
        # internal energy, so only the other parts and the total must be positive.
        if min(switching, leakage, power) < 0.0:
            raise ReportError(f"instance {name} has a negative power")
        if abs(internal + switching + leakage - power) > 1e-3 * power + 1e-15:
            raise ReportError(f"instance {name}'s total is not the sum of its parts")
        if name in instances:
            raise ReportError(f"instance {name} appears twice")
        instances[name] = power
    if not instances:
        raise ReportError("power log lists no instance")
    if abs(sum(instances.values()) - total) > 1e-3 * total + 1e-12:
        raise ReportError("the instances do not add up to the Total row")
    return instances


def deck_figure(text, name):
    """The one 'name = value' line that a deck echoes."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"deck printed {len(found)} lines '{name} = ...', expected one")
    return number(found[0], name)
