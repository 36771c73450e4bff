* odring $title
$header
$params
.temp $temp
.option reltol=$reltol

vdd vpwr 0 {vdd}
$body

.control
set num_threads=1
$setup

$searches

echo "odring end"
.endc
.end
