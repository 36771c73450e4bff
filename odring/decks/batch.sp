* odring $title
.lib "$models" $process
.include "$cells"
.param vdd=$vdd
.temp $temp
.option reltol=1e-4

$subckts

vdd vpwr 0 {vdd}
$body

.control
set num_threads=1
$points
echo "odring end"
.endc
.end
