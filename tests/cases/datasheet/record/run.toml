name = "record"
commit = "0000000"
title = "the sample run of the datasheet tests"
