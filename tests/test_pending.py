# The list of open items

from conftest import ROOT

# Accuracy gates never stand on the list: a miss of one fails CI.
ACCURACY_GATES = (
    "devices:spec:table_playback",
    "paths:spec:fit_held_out",
    "paths:spec:derated_arrival_one_cell",
    "paths:spec:derated_arrival_chain",
    "paths:spec:statistical_interpolation",
    "paths:spec:pocv_late",
    "cells:arcs",
    "cells:reference",
)


def rows():
    found = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            found.append((key, reason.strip()))
    return found


def names_gate(key):
    return any(key == gate or key.startswith(gate + ":") or key.startswith(gate + "*")
               or gate.startswith(key.rstrip("*")) and key.endswith("*") for gate in ACCURACY_GATES)


def test_no_row_names_an_accuracy_gate():
    listed = rows()
    print(f"{len(listed)} open rows")
    offending = [key for key, _ in listed if names_gate(key)]
    assert not offending, f"accuracy gates on signoff/pending: {offending}"


def test_every_row_has_a_reason():
    for key, reason in rows():
        assert key.count(":") >= 1, key
        assert len(reason.split()) >= 3, f"{key} needs a reason of three words or more"


def test_gate_matcher_both_ways():
    assert names_gate("devices:spec:table_playback")
    assert names_gate("cells:arcs:sg13g2_nand2_1/tt")
    assert names_gate("cells:*")
    assert names_gate("paths:spec:derated_arrival_chain") and names_gate("paths:spec:fit_held_out")
    assert not names_gate("devices:spec:shift_pmos_cc")
    assert not names_gate("ixtrap:liberty")
