Deck with a model the kit lacks

Xbad a 0 0 0 sky130_fd_pr__nfet_nokit W=1 L=0.15
Va a 0 0.1

.control
op
print i(va)
.endc
.end
