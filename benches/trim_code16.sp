* ============================================================================
* trim_code16.sp : TRIM at code 16 and the load on READY
* ============================================================================
* TRIM4 follows the bench's supply through 1 kOhm, as a driver supplied from
* VIN would, so its edge is the input's. The other bits sit at 0 through
* 1 kOhm. READY drives the trim register's reset gate, about 5 fF.

rtrim4   vsup      trim4     1k
rtrim3   0         trim3     1k
rtrim2   0         trim2     1k
rtrim1   0         trim1     1k
rtrim0   0         trim0     1k
cready   ready     0         5f
