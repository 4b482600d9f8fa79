"""SPICE statements of a netlist's text, shared by scripts/export_pcells.py
(run inside KLayout) and scripts/synth_lvs.py. Plain Python, no KLayout.

statements(text) -> [[(word, physical line), ...]], one list a statement:
'+' lines continue the statement before (comment lines between do not end
it), '*' starts a comment line, '$' at a word's start ends a line, and
"key = value" is one word (taking the line of its first part). A '+' line
with no statement before it raises ValueError naming its line.
"""


def statements(text):
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = []
        for w in (line[1:] if line.startswith("+") else line).split():
            if w.startswith("$"):
                break
            words.append((w, number))
        if line.startswith("+"):
            if not out:
                raise ValueError(f"line {number}: '+' with no statement to continue")
            out[-1].extend(words)
        else:
            out.append(words)
    for words in out:
        joined = []
        for w, n in words:
            if joined and (w.startswith("=") or joined[-1][0].endswith("=")):
                joined[-1] = (joined[-1][0] + w, joined[-1][1])
            else:
                joined.append((w, n))
        words[:] = joined
    return out
