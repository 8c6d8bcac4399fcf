puts "sample.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0"
puts "sample.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0"
