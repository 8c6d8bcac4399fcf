puts "---- sample-wrong start"
puts "==== sample-wrong FAILED"
puts "sample.test:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t0"
