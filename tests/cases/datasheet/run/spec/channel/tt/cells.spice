* The cells of bench channel
* sampler
* strongarm_core, extracted by Magic
