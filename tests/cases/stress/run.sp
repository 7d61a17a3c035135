* deck of a stress test
vvdd vdd 0 1.2
xs vdd 0 in out gate boost
.end
