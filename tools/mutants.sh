#!/usr/bin/env bash
# Plants each patch of tests/mutations in its own copy of the tree and checks that the tests catch it.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export CARGO_TARGET_DIR="$root/build/mutants/target"
cargo=${CARGO:-cargo}
# Every crate with product code under test is tested for every patch, not only for patches of its own
# source, so the unpatched run passes the same tests that judge each patch
tests=(test --locked -p geometry -p characterise -p checks -p lucidrows)
work=$root/build/mutants
mkdir -p "$CARGO_TARGET_DIR"

shopt -s nullglob
patches=(tests/mutations/*.patch)
if [ ${#patches[@]} -eq 0 ]; then
  echo "mutants: no patch in tests/mutations" >&2
  exit 1
fi

# Tree as the working tree holds it, tracked files and new ones
git ls-files -co --exclude-standard -z > "$work/files"
files=()
while IFS= read -r -d '' file; do
  if [ -e "$file" ] || [ -L "$file" ]; then
    files+=("$file")
  fi
done < "$work/files"

# The copies keep the times of the working tree, so cargo reuses every crate that no patch touches.
# Cargo judges freshness by time alone, and the shared target can hold a crate built from an earlier
# mutant, so every file that a patch has ever changed is touched in each copy to have it rebuilt.
mutated=$CARGO_TARGET_DIR/mutated-files
touch "$mutated"

copy() {
  local folder=$work/$1
  rm -rf "$folder"
  mkdir -p "$folder"
  cp -pP --parents -t "$folder" -- "${files[@]}"
  while IFS= read -r path; do
    if [ -e "$folder/$path" ]; then
      touch "$folder/$path"
    fi
  done < "$mutated"
}

# Verdict of one copy: built, then tested
run() {
  local folder=$work/$1 log=$work/$1.log
  if ! (cd "$folder" && "$cargo" "${tests[@]}" --no-run) >> "$log" 2>&1; then
    echo "does not build"
  elif (cd "$folder" && "$cargo" "${tests[@]}") >> "$log" 2>&1; then
    echo "pass"
  else
    echo "fail"
  fi
}

# Unpatched tree, which must pass for a failure to mean anything
SECONDS=0
rm -f "$work/baseline.log"
copy baseline
verdict=$(run baseline)
if [ "$verdict" != pass ]; then
  echo "mutants: the unpatched tree fails ($verdict), see build/mutants/baseline.log" >&2
  exit 1
fi
printf '%-32s %s (%d s)\n' "(unpatched)" "tests pass" "$SECONDS"

failures=0
for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  log=$work/$name.log
  rm -f "$log"
  SECONDS=0

  first=$(head -n 1 "$patch")
  if [[ $first != "Deliberate test bug"* ]]; then
    verdict="refused, the first line does not say it is a deliberate test bug"
  elif [ "$name" = baseline ] || [ "$name" = target ]; then
    verdict="refused, the name is taken by the runner"
  else
    copy "$name"
    if ! patch -p1 --forward --batch --no-backup-if-mismatch -d "$work/$name" -i "$root/$patch" >> "$log" 2>&1; then
      verdict="does not apply"
    else
      sed -n 's|^+++ b/\([^\t]*\).*|\1|p' "$patch" >> "$mutated"
      sort -u -o "$mutated" "$mutated"
      case $(run "$name") in
        pass) verdict=survived ;;
        fail) verdict=caught ;;
        *) verdict="does not build" ;;
      esac
    fi
  fi

  printf '%-32s %s (%d s)\n' "$name" "$verdict" "$SECONDS"
  if [ "$verdict" != caught ]; then
    failures=$((failures + 1))
  fi
done

if [ "$failures" -gt 0 ]; then
  echo "mutants: $failures of ${#patches[@]} not caught, logs in build/mutants/NAME.log" >&2
  exit 1
fi
