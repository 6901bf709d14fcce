# cell: inv_1
# Y's drain-to-drain li1 link cut between the NMOS drain and the Y mcon (gap 0.18 >= li.3)
s/^::ufsar::rect locali \$nd0 \[dict get \$n lcy0\] \$nd1 \[dict get \$p lcy1\]/::ufsar::rect locali $nd0 [dict get $n lcy0] $nd1 1.18; ::ufsar::rect locali $nd0 1.36 $nd1 [dict get $p lcy1]/
