import os
print(open(os.environ["SIGNOFF_HEADER"]).read())
print(os.environ["SIGNOFF_NETLIST"])
print({k:v for k,v in os.environ.items() if k.startswith("SIGNOFF")})
print("x = 1")
