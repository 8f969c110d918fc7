* The cells of bench threshold
* sampler
* strongarm_core, extracted by Magic
