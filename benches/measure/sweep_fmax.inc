* ------------------------------------------------------------------------------
* sweep_fmax.inc    highest frequency of the sweep with every count right
* ------------------------------------------------------------------------------

* Reads the string f_pass, which the steps of sweep_counts.inc leave at the
* last frequency that passed, or 0.
if $f_pass > 0
  echo f_max_ghz = $f_pass
else
  echo error: no frequency of the sweep counted correctly
end
