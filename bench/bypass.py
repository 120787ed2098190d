from bench.twoport import bypass

bypass()
