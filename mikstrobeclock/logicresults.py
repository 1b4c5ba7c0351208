# ==============================================================================
# logicresults.py  Case results of the logic bench
# ==============================================================================

import ast
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ResultError(RuntimeError):
    pass


def case_names(module_path):
    """Names of the cocotb tests in a module, in file order, read without importing it."""
    tree = ast.parse(Path(module_path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    if not names:
        raise ResultError("no cocotb tests in %s" % module_path)
    return names


def read_results(path, expected):
    """Passed or failed for every expected case, from a JUnit results file.

    A missing or unreadable file, a case that did not run and a case that is
    not expected are errors, because a case count is only a figure when every
    case has a verdict.
    """
    path = Path(path)
    if not path.is_file():
        raise ResultError("no results file %s" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultError("garbled results file %s: %s" % (path, error))
    verdicts = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultError("a test case without a name in %s" % path)
        if name in verdicts:
            raise ResultError("case %s reported twice" % name)
        failed = any(child.tag in ("failure", "error") for child in case)
        skipped = any(child.tag == "skipped" for child in case)
        if skipped:
            raise ResultError("case %s was skipped" % name)
        verdicts[name] = not failed
    missing = [name for name in expected if name not in verdicts]
    extra = [name for name in verdicts if name not in expected]
    if missing:
        raise ResultError("cases without a verdict: %s" % ", ".join(missing))
    if extra:
        raise ResultError("cases not in the module: %s" % ", ".join(extra))
    return {name: verdicts[name] for name in expected}


def unit_test_failures(log_text):
    """Checks and failures from the unit testbench's last line."""
    match = re.search(r"^unit_test: (\d+) checks, (\d+) failures$", log_text, re.MULTILINE)
    if not match:
        raise ResultError("the unit testbench did not finish")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise ResultError("the unit testbench made no checks")
    return checks, failures


def reset_unknowns(log_text):
    """Unknown output bits from the reset test."""
    values = re.findall(r"^reset_unknown_outputs = (\d+)$", log_text, re.MULTILINE)
    if len(values) != 1:
        raise ResultError("the reset test printed %d results" % len(values))
    return int(values[0])
