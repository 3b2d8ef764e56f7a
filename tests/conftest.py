import os

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")
