* crossings table test overdrive deck
.param cm_drop = 0.1
.end
