* The cells of bench picosecond
* sampler
* strongarm_core, extracted by Magic
