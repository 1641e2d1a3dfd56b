v {xschem version=3.4.7 file_version=1.2
* A well/substrate tie: a tap contact joins two ports with no device between
* them.  It keeps both nets (and so both port names) apart in the netlist and
* writes a "*.tie" line that zaffre.flow.lvs checks against the layout.
}
G {}
K {type=tie
format="*.tie @#0:net_name @#1:net_name"
template="name=T1"
}
V {}
S {}
E {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
L 4 -10 -10 10 -10 {}
L 4 -10 10 10 10 {}
L 4 -10 -10 -10 10 {}
L 4 10 -10 10 10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=N dir=inout}
T {@name} 15 -5 0 0 0.2 0.2 {}
