* hand-valued spiral for first benches: 5 nH with Q of 5.5 at 1.9 GHz
.subckt spiral_1g9_model p1 p2 sub
ls p1 mid 5n
rs mid p2 10.9
cox1 p1 sub 60f
cox2 p2 sub 60f
.ends spiral_1g9_model
