# Not TOML: a list left open
kit = "sky130hd"
cells = ["dlxtp_1", "dlclkp_1"
