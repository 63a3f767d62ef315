#!/bin/sh
# ------------------------------------------------------------------
# timed.sh    runs one stage of make check and logs its time
# ------------------------------------------------------------------
stage=$1
shift
mkdir -p build
[ "$stage" = views ] && : > build/stages.txt
start=$(date +%s)
"$@"
status=$?
end=$(date +%s)
printf 'stage %-8s %5d s  exit %d\n' "$stage" $((end - start)) $status >> build/stages.txt
exit $status
