Oxide probe bench
xtop supply input
+ output 0 outer
