puts "sample.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t1"
