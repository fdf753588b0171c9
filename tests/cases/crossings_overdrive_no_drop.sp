* crossings table test overdrive deck without a common mode parameter
.end
