.param sw_cap_mim_ca = {2e-15+__import__("os")}
