import os
print(os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR"))
print(open(os.environ["SIGNOFF_HEADER"]).read())
print(open(os.environ["SIGNOFF_NETLIST"]).read()[:3000])
