#!/usr/bin/env python3
"""Copy the reported inductors out of the thesis text into a CSV fixture.

Source: "High-Q Integrated Inductors on Trenched Silicon Islands", M.Sc.
thesis, Georgia Institute of Technology, 2005; Sections 2.5 (2.5.1 to 2.5.9),
4.6 (4.6.1, 4.6.2), 4.7 and 4.8 (Tables 4-1 and 4-2), and Fig. 4-4 of
Section 4.3, to which Sections 4.6 and 4.6.1 refer.

Usage: extract_thesis_inductors.py THESIS_TEXT OUT_CSV

A row is written for every figure caption, and every sentence, in those
sections that states an inductance in nH together with geometry (n, w, s,
dout, t), and for the Ls column of Tables 4-1 and 4-2. Every number is the
substring the regular expression matched, written as printed, but for n = 1
where the words are "one-turn" (the note says so). The script
exits non-zero, writing nothing, when the title, a section heading, an
expected caption or a table is not found.
"""
import csv
import io
import re
import sys

TITLE = "High-Q Integrated Inductors on Trenched Silicon Islands"
CITATION = (f'"{TITLE}", M.Sc. thesis, Georgia Institute of Technology, 2005')
SCOPE = ("2.5", "4.6", "4.7", "4.8")
HEADINGS = ("2.5", "2.5.1", "2.5.2", "2.5.3", "2.5.4", "2.5.5", "2.5.6",
            "2.5.7", "2.5.8", "2.5.9", "4.6", "4.6.1", "4.6.2", "4.7", "4.8")
EXPECTED = ("fig2-8", "fig2-9", "fig2-14-rectangular", "fig2-14-round",
            "fig4-4", "fig4-9", "fig4-10", "fig4-15", "fig4-16", "fig4-17",
            "fig4-21", "fig4-22", "fig4-23", "fig4-24",
            "table4-1", "table4-2")
COLUMNS = ("case", "section", "source", "l_nh", "n", "w_um", "s_um",
           "dout_um", "t_um", "shape", "note")
GEOMETRY = ("n", "w_um", "s_um", "dout_um", "t_um")

NUM = r"(\d+(?:\.\d+)?)"
UM = r"\s*µm"
L_RE = re.compile(r"(?:\bL\s*=\s*)?" + NUM + r"\s*nH\b")
# key=value pairs of the captions; the key names the column
GEOM_RES = (
    ("t_um", re.compile(r"\b(tmetal1|tmetal|t metal|t)\s*=\s*" + NUM + UM)),
    ("w_um", re.compile(r"\b(wmetal|metal width|w)\s*=\s*" + NUM + UM)),
    ("s_um", re.compile(r"\b(s)\s*=\s*" + NUM + UM)),
    ("dout_um", re.compile(r"\b(dout)\s*=\s*" + NUM + UM)),
    ("n", re.compile(r"\b(n)\s*=\s*" + NUM + r"(?![\d.]*\s*µm)")),
)
TURN_WORDS = {"one": "1"}
TURN_RE = re.compile(r"\b(one)[- ]turn\b", re.I)
SHAPE_RE = re.compile(r"\b(round|rectangular)\b", re.I)
# other conditions printed in a caption, quoted in the note
COND_RE = re.compile(r"\b((?:f|ρ|trench depth)\s*=\s*[^,)\s]+(?:\s*GHz)?)")
AT_F_RE = re.compile(r"\s*(at \d+(?:\.\d+)?\s*GHz)")    # right after "nH"
# "Q vs. <quantity>": a quantity that is a geometry column is swept
SWEEP = {"number of turns": "n", "conductor width": "w_um",
         "metal width": "w_um", "separation": "s_um", "dout": "dout_um",
         "outer diameter": "dout_um", "metal thickness": "t_um"}
VS_RE = re.compile(r"\bQ vs\. ([A-Za-z ]+?)(?= \(| for| using| with|\.|$)")
FIRST_METAL_RE = re.compile(r"\bfirst metal layer\b[^.]*\d+(?:\.\d+)?\s*µm")
FIG_REF_RE = re.compile(
    r"\bfig(?:ures?|s?\.)\s*(\d+-\d+)(?:\s*(?:and|to)\s*(\d+-\d+))?", re.I)
CAPTION_RE = re.compile(r"^Figure (\d+-\d+)\. (.*)$")
HEADING_RE = re.compile(r"^(\d\.\d(?:\.\d)?)\.? +([A-Z].*)$")
CHAPTER_RE = re.compile(r"^CHAPTER [IVX]+$")
TABLE_RE = re.compile(r"^Table (\d+-\d+)\. (.*)$")
TABLE_HEAD_RE = re.compile(r"^f \(GHz\) ")
TABLE_COL_RE = re.compile(r"(\w+) \(([^)]+)\)")
SENT_SPLIT_RE = re.compile(r"(?<=[.!?])\s+(?=[A-Z])")


class ExtractError(Exception):
    pass


def in_scope(section):
    return section is not None and any(
        section == s or section.startswith(s + ".") for s in SCOPE)


def fig_refs(text):
    """Figures a sentence names: "Fig. 4-9", "Figures 4-15 and 4-16"."""
    return [f for pair in FIG_REF_RE.findall(text) for f in pair if f]


def body_lines(text):
    """Lines of the body, each with the section it sits in."""
    lines = text.splitlines()
    try:
        start = lines.index("CHAPTER I")
    except ValueError:
        raise ExtractError('body start "CHAPTER I" not found')
    section, out, seen = None, [], set()
    for line in lines[start:]:
        line = line.strip()
        if CHAPTER_RE.match(line):
            section = None
        m = HEADING_RE.match(line)
        if m and "...." not in line:
            section = m.group(1)
            seen.add(section)
        out.append((section, line))
    missing = [h for h in HEADINGS if h not in seen]
    if missing:
        raise ExtractError("section heading(s) not found: " + ", ".join(missing))
    return out


def is_prose(line):
    """Not a caption, table, heading, nor a label or tick of a plot: those
    are short and end without a stop, where a line of prose is long or
    ends a paragraph."""
    return not (CAPTION_RE.match(line) or TABLE_RE.match(line)
                or TABLE_HEAD_RE.match(line) or HEADING_RE.match(line)
                or (len(line) < 40 and not line.endswith((".", ":", ";")))
                or re.fullmatch(r"[\d.\s]*", line))


def sentences(lines):
    """Prose sentences as (section, text, index of the line they end on).

    Captions, tables, headings and bare numbers, which the page layout puts
    inside the prose, are left out; a figure number broken over a line end
    ("4-" / "21") is joined again.
    """
    out, chunk, starts = [], "", []

    def flush(section):
        ends = [m.start() for m in SENT_SPLIT_RE.finditer(chunk)]
        begin = 0
        for end in ends + [len(chunk)]:
            line = max(j for off, j in starts if off <= max(begin, end - 1))
            text = re.sub(r"(\d)- (\d)", r"\1-\2", chunk[begin:end].strip())
            if text:
                out.append((section, text, line))
            begin = end

    for i, (section, line) in enumerate(lines):
        if is_prose(line):
            starts.append((len(chunk), i))
            chunk += line + " "
        nxt = lines[i + 1][0] if i + 1 < len(lines) else None
        if chunk and nxt != section:
            flush(section)
            chunk, starts = "", []
    return out


def geometry(text):
    """Geometry columns stated in text, and the keys as printed."""
    row, keys = {}, {}
    for col, rx in GEOM_RES:
        found = rx.findall(text)
        if len(found) > 1:
            raise ExtractError(f"two values for {col} in: {text}")
        if found:
            keys[col], row[col] = found[0]
    m = TURN_RE.search(text)
    if m and "n" not in row:
        row["n"] = TURN_WORDS[m.group(1).lower()]
        keys["n"] = m.group(0)
    return row, keys


def shape_of(text):
    shapes = {s.lower() for s in SHAPE_RE.findall(text)}
    return shapes.pop() if len(shapes) == 1 else "unstated"


def caption_notes(text, keys):
    """Where n, t, w come from when not a plain key, what is swept, and
    the other conditions the caption prints."""
    notes = []
    m = VS_RE.search(text)
    if m:
        col = SWEEP.get(m.group(1).strip().lower())
        if col:
            notes.append(f'{col} is swept: "{m.group(0)}"')
    if keys.get("n") not in (None, "n"):
        notes.append(f'n from the words "{keys["n"]}"')
    if keys.get("t_um") not in (None, "t"):
        notes.append(f't_um is "{keys["t_um"]}"')
    if keys.get("w_um") not in (None, "w"):
        notes.append(f'w_um is "{keys["w_um"]}"')
    notes += [f'also "{c}"' for c in COND_RE.findall(text)]
    return notes


def split_parts(text):
    """Caption split at (a), (b), (c) when each part is its own inductor;
    the words before (a) belong to every part."""
    pieces = re.split(r"\(([a-c])\) ", text)
    prefix, parts = pieces[0], list(zip(pieces[1::2], pieces[2::2]))
    live = [(k, p) for k, p in parts if L_RE.search(p) or geometry(p)[0]]
    if len(live) < 2:
        return [("", text)]
    return [(k, prefix + p) for k, p in live]


def caption_rows(lines, refs):
    """Rows from captions in scope, or referred to from the scope."""
    rows, captions = [], {}
    for i, (section, line) in enumerate(lines):
        m = CAPTION_RE.match(line)
        if not m:
            continue
        fig, text = m.groups()
        captions[fig] = text
        if not (in_scope(section) or fig in refs):
            continue
        for part, ptext in split_parts(text):
            l_found = L_RE.findall(ptext)
            geo, keys = geometry(ptext)
            if len(l_found) != 1 or not geo:
                continue
            note = caption_notes(ptext, keys)
            if not in_scope(section):
                note.append(f"caption in Sec. {section}; referred to from "
                            + ", ".join(f"Sec. {s}" for s in refs[fig]))
            rows.append(dict(case=f"fig{fig}{part}", fig=fig, section=section,
                             pos=i,
                             source=f"Fig. {fig}", l_nh=l_found[0],
                             shape=shape_of(ptext), note=note, **geo))
    return rows, captions


def sentence_rows(sents, captions):
    """Rows from sentences that state nH, with geometry of their own or of
    the one figure they name when its caption gives geometry but no nH."""
    rows = []
    for section, s, j in sents:
        if not in_scope(section) or not L_RE.search(s):
            continue
        geo, keys = geometry(s)
        figs = sorted(set(fig_refs(s)))
        fig = figs[0] if len(figs) == 1 and figs[0] in captions else None
        if geo:
            origin, gtext = "the same sentence", s
        elif fig and not L_RE.search(captions[fig]):
            geo, keys = geometry(captions[fig])
            origin, gtext = f"the Fig. {fig} caption", captions[fig]
        if not geo:
            continue
        ls = list(L_RE.finditer(s))
        for i, m in enumerate(ls):
            if len(ls) > 1:
                end = ls[i + 1].start() if i + 1 < len(ls) else len(s)
                shape = shape_of(s[m.end():end])
            else:
                end, shape = len(s), shape_of(s)
            if shape == "unstated" and fig:
                shape = shape_of(captions[fig])
            note = [f'l_nh from the sentence "{s}"',
                    f"geometry from {origin}"]
            note += caption_notes(gtext, keys)
            at_f = AT_F_RE.match(s, m.end())
            if at_f:
                note.append(f'l_nh is "{at_f.group(1)}"')
            case = f"fig{fig}" if fig else f"sec{section}"
            if len(ls) > 1:
                case += f"-{shape}"
            rows.append(dict(case=case, fig=fig, section=section, pos=j,
                             source="text", l_nh=m.group(1), shape=shape,
                             note=note, **geo))
    return rows


def surrounding_notes(rows, sents):
    """Quote the sentences naming a row's figure that give the turns or
    the shape the row itself lacks, and the one saying what tmetal1 is."""
    for row in rows:
        if not row.get("fig"):
            continue
        for section, s, _ in sents:
            if row["fig"] not in fig_refs(s) or any(s in n for n in row["note"]):
                continue
            if ("n" not in row and TURN_RE.search(s)) or \
                    (row["shape"] == "unstated" and shape_of(s) != "unstated"):
                row["note"].append(f'Sec. {section} says "{s}"')
        if any('"tmetal1"' in n for n in row["note"]):
            row["note"] += [f'Sec. {sec} says "{s}"' for sec, s, _ in sents
                            if sec == row["section"] and FIRST_METAL_RE.search(s)]


def table_rows(lines, sents):
    """The Ls column of the tables in scope: one row per table."""
    rows = []
    for i, (section, line) in enumerate(lines):
        m = TABLE_RE.match(line)
        if not m or not in_scope(section):
            continue
        table, title = m.groups()
        head = lines[i + 1][1] if i + 1 < len(lines) else ""
        cols = list(TABLE_COL_RE.finditer(head))
        if not TABLE_HEAD_RE.match(head) or not cols:
            raise ExtractError(f"Table {table}: header line not found")
        names = [c.group(1) for c in cols]
        values = re.findall(r"-?\d+(?:\.\d+)?", head[cols[-1].end():])
        if "Ls" not in names or cols[names.index("Ls")].group(2) != "nH" \
                or not values or len(values) % len(cols):
            raise ExtractError(f"Table {table}: no Ls (nH) column, or ragged")
        data = [values[k:k + len(cols)]
                for k in range(0, len(values), len(cols))]
        ls = {r[names.index("Ls")] for r in data}
        if len(ls) != 1:
            raise ExtractError(f"Table {table}: Ls differs with f: {sorted(ls)}")
        note = [f'Ls (nH) at f = {", ".join(r[0] for r in data)} GHz',
                f'table title "{title.strip().rstrip(".")}"',
                f"geometry not given in Sec. {section}"]
        before = [s for sec, s, j in sents if sec == section and j < i]
        note += [f'Sec. {section} says "{s}"' for s in before
                 if f"Table {table}" in s]
        note += [f'Sec. {section} says "{s}"' for s in before[-2:]
                 if "table below" in s]
        rows.append(dict(case=f"table{table}", section=section, pos=i,
                         source=f"Table {table}", l_nh=ls.pop(),
                         shape="unstated", note=note))
    return rows


def extract(text):
    if TITLE.upper() not in text.upper():
        raise ExtractError(f'title "{TITLE}" not found')
    lines = body_lines(text)
    sents = sentences(lines)
    refs = {}
    for section, s, _ in sents:
        if in_scope(section):
            for fig in fig_refs(s):
                if section not in refs.setdefault(fig, []):
                    refs[fig].append(section)
    rows, captions = caption_rows(lines, refs)
    rows += sentence_rows(sents, captions)
    surrounding_notes(rows, sents)
    rows += table_rows(lines, sents)
    rows.sort(key=lambda r: r["pos"])
    cases = [r["case"] for r in rows]
    missing = [c for c in EXPECTED if c not in cases]
    if missing:
        raise ExtractError("expected caption, sentence or table not found: "
                           + ", ".join(missing))
    dup = sorted({c for c in cases if cases.count(c) > 1})
    if dup:
        raise ExtractError("duplicate cases: " + ", ".join(dup))
    return rows


def header(rows):
    blank = []
    for col in ("l_nh",) + GEOMETRY:
        empty = [r["case"] for r in rows if not r.get(col)]
        if empty:
            blank.append(f"#   {col}: " + ", ".join(empty))
    return "\n".join([
        f"# Inductors reported in {CITATION}:",
        "# Sections 2.5 (2.5.1 to 2.5.9), 4.6 (4.6.1, 4.6.2), 4.7 and 4.8",
        "# (Ls of Tables 4-1 and 4-2), and Fig. 4-4 of Sec. 4.3, to which",
        "# Secs. 4.6 and 4.6.1 refer. One row per figure caption or sentence",
        "# that states an inductance in nH together with geometry.",
        "# Generated by scripts/extract_thesis_inductors.py from the thesis",
        "# text; do not edit by hand. Every number is the text's own, copied",
        "# by regular expression and written as printed, but for n = 1 where",
        "# the words are \"one-turn\" (the note says so).",
        "# Units: l_nh nH; w_um, s_um, dout_um, t_um um; n turns. source is",
        "# the caption, table or 'text' (a sentence) that gives l_nh. shape:",
        "# round or rectangular where the text says so, else unstated. note",
        "# quotes the words that n, t or shape come from and the sentences",
        "# around them.",
        "# Blank cells: the text states nothing for that inductor (or, where",
        "# the note says so, the quantity is swept in the figure):",
        *blank,
    ]) + "\n"


def to_csv(rows):
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(COLUMNS)
    for r in rows:
        w.writerow([r.get(c, "") if c != "note" else "; ".join(r["note"])
                    for c in COLUMNS])
    return header(rows) + buf.getvalue()


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[2], file=sys.stderr)
        return 2
    with open(argv[1], encoding="utf-8") as f:
        text = f.read()
    try:
        rows = extract(text)
    except ExtractError as e:
        print(f"{argv[0]}: {argv[1]}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w", encoding="utf-8") as f:
        f.write(to_csv(rows))
    print(f"{argv[2]}: {len(rows)} inductors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
