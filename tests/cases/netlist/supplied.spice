* extracted copy of stage
.subckt stage a b
r1     a b
+      2k
.ends
