v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="tcleval([switch -- @view model \{string cat n\} default \{string cat x\}]@name @pinlist [switch -- @view transistor \{string cat lo24\} model \{string cat lo24_model\} default \{string cat lo24_view_@view \}] )"
template="name=LO1 view=transistor"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 200 100 200 {}
L 4 -100 -120 -100 200 {}
L 4 100 -120 100 200 {}
L 4 0 -140 0 -120 {}
L 4 0 200 0 220 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 100 140 120 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vcc dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=gnd dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vtune dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=band dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=enable dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=iref dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vco_p dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vco_n dir=out}
B 5 117.5 17.5 122.5 22.5 {name=div_p dir=out}
B 5 117.5 57.5 122.5 62.5 {name=div_n dir=out}
B 5 117.5 97.5 122.5 102.5 {name=divq_p dir=out}
B 5 117.5 137.5 122.5 142.5 {name=divq_n dir=out}
T {vcc} 5 -115 0 0 0.2 0.2 {}
T {gnd} 5 181 0 0 0.2 0.2 {}
T {vtune} -95 -67 0 0 0.2 0.2 {}
T {band} -95 -27 0 0 0.2 0.2 {}
T {enable} -95 13 0 0 0.2 0.2 {}
T {iref} -95 53 0 0 0.2 0.2 {}
T {vco_p} 95 -67 0 1 0.2 0.2 {}
T {vco_n} 95 -27 0 1 0.2 0.2 {}
T {div_p} 95 13 0 1 0.2 0.2 {}
T {div_n} 95 53 0 1 0.2 0.2 {}
T {divq_p} 95 93 0 1 0.2 0.2 {}
T {divq_n} 95 133 0 1 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
T {view=@view} 105 205 0 0 0.2 0.2 {}
T {------------------------------------------------------------
lo24.sym  Whole 24 GHz LO, transistors or model
------------------------------------------------------------} 0 -200 0 0 0.1 0.1 {hide=true}
T {Inside tcleval() each @token must be followed by a space. Written straight
before a brace the instance vanishes from the netlist, and before a bracket
or parenthesis the token comes out empty, both without a warning.} 0 -170 0 0 0.1 0.1 {hide=true}
