import re
import sys
from pathlib import Path

# xschem writes a leaf netlisted as the top without the parameters that its
# symbol declares, so they are appended from the symbol's template.
symbol, netlist = map(Path, sys.argv[1:])
template = re.search(r'template="([^"]*)"', symbol.read_text()) if symbol.exists() else None
parameters = [word for word in (template[1].split() if template else []) if not word.startswith("name=")]
if parameters:
    text = netlist.read_text()
    text = re.sub(r"(?m)^(\.subckt \S+ [^\n]*(?:\n\+[^\n]*)*)", lambda m: m[1] + " " + " ".join(parameters), text, count=1)
    netlist.write_text(text)
