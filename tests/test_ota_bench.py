"""The saturation gate of the ota bench must probe every MOS of the ota and its boosters."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subcircuits(text):
    blocks, name = {}, None
    for line in text.splitlines():
        start = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            name = start.group(1)
            blocks[name] = []
        elif re.match(r"^\.ends\b", line, re.IGNORECASE):
            name = None
        elif name and line.startswith("x"):
            blocks[name].append(line.split())
    return blocks


def devices(blocks, cell, prefix=""):
    found = set()
    for words in blocks[cell]:
        kind = re.search(r"\bsg13_lv_([np])mos\b", " ".join(words))
        if kind:
            found.add((kind.group(1), prefix + words[0]))
        else:
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in blocks:
                found |= devices(blocks, model, prefix + words[0] + ".")
    return found


def probed(deck):
    found = set()
    for names, kind in re.findall(r"foreach device ([^\n]+)\n\s+let margin = 1e9\n\s+let margin = "
                                  r"abs\(@n\.xota\.\{\$device\}\.nsg13_lv_([np])mos", deck):
        found |= {(kind, name) for name in names.split()}
    return found


def test_every_ota_device_is_probed():
    ota = open(os.path.join(ROOT, "src", "ota.spice")).read()
    deck = open(os.path.join(ROOT, "benches", "ota.sp")).read()
    wanted = devices(subcircuits(ota), "ota")
    assert len(wanted) > 40
    assert probed(deck) == wanted


def test_a_device_left_out_of_the_deck_is_seen():
    ota = open(os.path.join(ROOT, "src", "ota.spice")).read()
    deck = open(os.path.join(ROOT, "benches", "ota.sp")).read()
    wanted = devices(subcircuits(ota), "ota")
    assert probed(deck.replace(" xcasnn ", " ", 1)) != wanted
    extra = ota.replace(".ends ota\n", "xspare a b c vss sg13_lv_nmos w=1u l=1u\n.ends ota\n")
    assert devices(subcircuits(extra), "ota") != wanted
