.control
* NOISE
* KLU breaks .noise, so this run takes the sparse solver. The output noise is integrated from
* 500 kHz, the refresh rate, below which each refresh nulls it as offset, to 2.5 GHz, the noise
* bandwidth of the StrongARM's integration of about 200 ps. The preamplifier's own output pole,
* 142 MHz at tt with its load, lies well inside.
option sparse
alter vsweep acmag = 1
foreach k 0 1 2 3 4 5 6
  noise v(op{$k}, om{$k}) vsweep dec 20 500k 2.5g 1
  echo "noise of channel {$k}"
  print all
end
.endc
