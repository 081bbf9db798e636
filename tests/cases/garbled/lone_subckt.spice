.subckt
