from bench.twoport import lowband

lowband()
