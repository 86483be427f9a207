# Violations by rule in a report of the kit's run_drc.py

import collections
import glob
import os
import re
import sys
import xml.etree.ElementTree as ElementTree


def fail(message):
    # Exit through sys.exit(1), because KLayout ends with status 0 on a SystemExit that carries a text.
    sys.stderr.write("drc_report: " + message + "\n")
    sys.exit(1)


def multiplicity(item, name, report, rule):
    # A missing element counts once; an empty one is garbled and fails
    element = item.find("multiplicity")
    if element is None:
        return 1
    text = (element.text or "").strip()
    if not re.fullmatch("[0-9]+", text) or int(text) < 1:
        fail("%s: an item of rule %s in %s has multiplicity %r, not a whole number of at least 1" % (name, rule, report, element.text or ""))
    return int(text)


def violations(status, run_dir, name):
    reports = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if len(reports) != 1:
        fail("%s: expected one .lyrdb in %s, found %d" % (name, run_dir, len(reports)))
    try:
        root = ElementTree.parse(reports[0]).getroot()
    except ElementTree.ParseError as error:
        fail("%s: cannot read %s (%s)" % (name, reports[0], error))

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        fail("%s: %s has no rule categories or no item list" % (name, reports[0]))
    if root.findtext("top-cell") != name:
        fail("%s: report is for top cell %r" % (name, root.findtext("top-cell")))

    counts = collections.Counter()
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            fail("%s: an item in %s has no rule" % (name, reports[0]))
        counts[rule] += multiplicity(item, name, reports[0], rule)

    # run_drc.py exits 1 on violations and 0 when clean; anything else is a failed run
    if status not in (0, 1) or (status == 0) != (not counts):
        fail("%s: run_drc.py exit %d disagrees with %d items in the report" % (name, status, sum(counts.values())))
    return counts
