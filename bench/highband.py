from bench.twoport import highband

highband()
