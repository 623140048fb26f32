* continuation line ahead of any statement
+ a b 10
R1 a b 10
