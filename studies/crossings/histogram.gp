# gnuplot -e "data='FILE'; image='FILE'" histogram.gp
# One histogram a figure of the mismatch samples, 20 bins each over the
# samples' own range
set terminal pngcairo size 1200,700 font "sans,10"
set output image
set multiplot layout 2,3 title "bpamp, 200 mismatch samples at tt on the merged extraction"
set style fill solid 0.6 border -1
set ylabel "samples"
unset key
set yrange [0:*]
set xtics rotate by 30 right
# the greatest sample goes into the last bin, not a 21st
bin(x, width, low) = low + width * ((x - low) / width >= 20 ? 19.5 : floor((x - low) / width) + 0.5)

# COLUMNS OF THE DATA
# 2 gain_db, 3 f_high_hz, 4 vin_uvrms, 5 idd_ua, 6 vout_offset_mv
array columns[5] = [2, 3, 4, 5, 6]
array labels[5] = ["midband gain (dB)", "upper -3 dB corner (Hz)", "input noise, 10 Hz to 10 kHz (uVrms)", \
    "supply current (uA)", "vout - vref at DC (mV)"]
do for [index = 1:5] {
    stats data using columns[index] nooutput
    low = STATS_min
    width = (STATS_max - STATS_min) / 20.0
    if (width <= 0) { width = 1 }
    set xlabel labels[index]
    set boxwidth width absolute
    plot data using (bin(column(columns[index]), width, low)):(1) smooth frequency with boxes
}
unset multiplot
