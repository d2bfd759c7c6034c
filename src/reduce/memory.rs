// Memory plan of a reduction

use super::{DENSE_LIMIT, ReduceError, is_full_order};
use crate::net::Net;

/// Bytes counted for each stored element and node: the assembly triplets,
/// the sparse G and C, the pattern and values of N_II and the workspaces.
pub const BYTES_PER_ELEMENT: u64 = 400;

/// Dense n by k arrays alive at once while the basis is built and projected:
/// the basis, x and the products G x and C x.
pub const BASIS_COPIES: u64 = 4;

/// Memory that a reduction at q needs, counted from the net's sizes alone.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Estimate {
    pub unknowns: u64,
    pub states: u64,
    pub bytes: u64,
}

pub fn estimate(net: &Net, q: usize) -> Estimate {
    let unknowns = (net.nodes.len() + net.inductors.len() + net.ports.len()) as u64;
    let ports = net.ports.len() as u64;
    let elements = (net.resistors.len() + net.capacitors.len() + net.couplings.len() + 4 * net.bridges.len() + net.inductors.len()) as u64;
    let full = is_full_order(net, q);
    let states = if full { unknowns } else { (q as u64).saturating_mul(ports).min(unknowns) };

    // sparse system, B, basis and the dense model
    let sparse = BYTES_PER_ELEMENT.saturating_mul(elements.saturating_add(unknowns));
    let input = 8u64.saturating_mul(unknowns).saturating_mul(ports);
    let basis = if full { 0 } else { (8 * BASIS_COPIES).saturating_mul(unknowns).saturating_mul(states) };
    let model = 24u64.saturating_mul(states).saturating_mul(states);
    let bytes = sparse.saturating_add(input).saturating_add(basis).saturating_add(model);
    Estimate { unknowns, states, bytes }
}

/// Refuses, before anything large is allocated, a reduction whose model
/// would be larger than a dense matrix is allowed or whose memory is more
/// than the machine has free.
pub fn plan(net: &Net, q: usize) -> Result<(), ReduceError> {
    let estimate = estimate(net, q);
    if estimate.states > DENSE_LIMIT as u64 {
        return Err(ReduceError::Order(format!(
            "net {}: the model at q = {q} would have {} states, above the {DENSE_LIMIT} that a dense model is allowed",
            net.name, estimate.states
        )));
    }
    fits(&format!("net {} at q = {q}", net.name), estimate.bytes, available()?)
}

/// Refuses `needed` bytes above `free`.
pub fn fits(what: &str, needed: u64, free: u64) -> Result<(), ReduceError> {
    if needed > free {
        return Err(ReduceError::Memory(format!(
            "{what}: the reduction needs about {:.2} GB and the machine has {:.2} GB free, so it is refused before it starts",
            needed as f64 / 1e9,
            free as f64 / 1e9
        )));
    }
    Ok(())
}

/// MemAvailable of /proc/meminfo in bytes.
pub fn available() -> Result<u64, ReduceError> {
    let text = std::fs::read_to_string("/proc/meminfo")
        .map_err(|error| ReduceError::Memory(format!("/proc/meminfo: {error}, so the free memory is not known")))?;
    parse_available(&text)
}

pub fn parse_available(text: &str) -> Result<u64, ReduceError> {
    let line = text
        .lines()
        .find(|line| line.starts_with("MemAvailable:"))
        .ok_or_else(|| ReduceError::Memory("/proc/meminfo has no MemAvailable line, so the free memory is not known".to_string()))?;
    let fields: Vec<&str> = line.split_whitespace().collect();
    match fields.as_slice() {
        [_, value, "kB"] => value
            .parse::<u64>()
            .map(|kilobytes| kilobytes.saturating_mul(1024))
            .map_err(|_| ReduceError::Memory(format!("/proc/meminfo: cannot read '{line}'"))),
        _ => Err(ReduceError::Memory(format!("/proc/meminfo: cannot read '{line}'"))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fits_up_to_the_free_memory() {
        println!("memory of 1000 and 1001 bytes against 1000 free");
        assert!(fits("x", 1000, 1000).is_ok());
        let error = fits("net big at q = 4", 1001, 1000).unwrap_err().to_string();
        assert!(error.starts_with("net big at q = 4: the reduction needs about"), "{error}");
    }

    #[test]
    fn a_model_of_2000_states_is_planned_and_one_of_2002_refused() {
        println!("q = 2 on a 3000-section ladder with 1000 and 1001 ports");
        let with_ports = |ports: usize| {
            let mut net = crate::net::generate::ladder("taps", 3000, 10.0, 1e-15, 1).unwrap();
            for k in 0..ports - 2 {
                net.ports.push(crate::net::Port { name: format!("tap{k}"), node: 2 + k, role: crate::net::Role::Load });
            }
            net
        };
        assert_eq!(estimate(&with_ports(1000), 2).states, 2000);
        assert!(plan(&with_ports(1000), 2).is_ok());
        let error = plan(&with_ports(1001), 2).unwrap_err().to_string();
        assert!(error.contains("would have 2002 states, above the 2000"), "{error}");
    }

    #[test]
    fn reads_mem_available() {
        println!("MemAvailable read, and a missing or garbled line refused");
        let text = "MemTotal:       24000000 kB\nMemFree:   100 kB\nMemAvailable:   20000000 kB\n";
        assert_eq!(parse_available(text).unwrap(), 20_000_000 * 1024);
        assert!(parse_available("MemTotal: 1 kB\n").is_err());
        assert!(parse_available("MemAvailable: lots kB\n").is_err());
        assert!(parse_available("MemAvailable: 12 MB\n").is_err());
    }
}
