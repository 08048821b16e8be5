# sizes without an entry
model sky130_fd_pr__nfet_01v8
corner tt
pairs 200
sizes {}
