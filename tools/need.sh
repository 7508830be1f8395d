#!/usr/bin/env bash
# Tools and kit that a make target needs
# usage: need.sh [signoff] [ngspice] [iverilog] [klayout] [kit=NAME]

stop() {
  echo "$1" >&2
  exit 1
}

on_path() {
  command -v "$1" >/dev/null 2>&1 || stop "$1 was not found on PATH, so $2."
}

for need in "$@"; do
  case "$need" in
    signoff)
      on_path signoff "add the folder that holds the sign-off command to PATH" ;;
    ngspice)
      on_path ngspice "install ngspice 45 or add its folder to PATH" ;;
    iverilog)
      on_path iverilog "install Icarus Verilog 13 or add its folder to PATH"
      on_path vvp "install Icarus Verilog 13 or add its folder to PATH" ;;
    klayout)
      python="${PYTHON_EXE:-python3}"
      "$python" -c "import klayout.db" >/dev/null 2>&1 ||
        stop "PYTHON_EXE ($python) cannot import klayout.db, so set PYTHON_EXE to a Python that has KLayout's module." ;;
    kit=*)
      kit="${need#kit=}"
      [ -n "${PDK_ROOT:-}" ] ||
        stop "PDK_ROOT is not set, so export it as the folder that holds the $kit kit."
      [ -d "$PDK_ROOT/$kit" ] ||
        stop "PDK_ROOT ($PDK_ROOT) has no $kit folder, so point PDK_ROOT at the folder that holds the $kit kit." ;;
    *)
      echo "need.sh: no check named $need" >&2
      exit 2 ;;
  esac
done
